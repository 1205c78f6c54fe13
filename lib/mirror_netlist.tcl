# The SPICE netlist of a mirror, from the same parameters as bricks::mirror: one device line
# for each of A and B (m = its fingers), and for each cascode device when there is a cascode
# row. End dummies are not in it: each is one net, gate, source and drain, and LVS drops it.
proc bricks::mirror_netlist {name args} {
    set p [mirror_params {*}$args]
    set model [dict get $p model]
    set w [dict get $p w]; set l [dict get $p l]
    set fa [dict get $p fingers]
    set fb [expr {$fa * [dict get $p ratio]}]
    set sa [expr {[dict get $p split] ? "SA" : "S"}]
    set sb [expr {[dict get $p split] ? "SB" : "S"}]
    set geo [list W $w L $l]
    set devs {}
    if {[dict get $p cascode]} {
        lappend devs [dict create name A pins [list XA IN $sa B] model $model params [concat $geo m $fa]]
        lappend devs [dict create name B pins [list XB IN $sb B] model $model params [concat $geo m $fb]]
        lappend devs [dict create name CA pins [list IN VC XA B] model $model params [concat $geo m $fa]]
        lappend devs [dict create name CB pins [list OUT VC XB B] model $model params [concat $geo m $fb]]
    } else {
        lappend devs [dict create name A pins [list IN IN $sa B] model $model params [concat $geo m $fa]]
        lappend devs [dict create name B pins [list OUT IN $sb B] model $model params [concat $geo m $fb]]
    }
    set pattern [join [lmap u [dict get $p units] {string repeat $u 2}] ""]
    set comment "$name: [dict get $p type] mirror 1:[dict get $p ratio], W=$w L=$l,\
        finger pattern D${pattern}D\nwritten by bricks::mirror_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
