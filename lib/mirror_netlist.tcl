# A mirror's netlist from its parameters, without the end dummies, which LVS drops
proc bricks::mirror_netlist {name args} {
    set p [mirror_params {*}$args]
    set model [dict get $p model]
    set cascode [dict get $p cascode]
    set geo [list W [dict get $p w] L [dict get $p l]]
    set cascode_geo [list W [dict get $p cascode_w] L [dict get $p cascode_l]]
    set devs {}
    foreach d [dict get $p devices] f [dict get $p fingers] cf [dict get $p cascode_fingers] {
        set drain [dict get $p drains $d]
        set source [expr {[dict get $p split] ? "S$d" : "S"}]
        if {$cascode} {
            lappend devs [dict create name $d pins [list X$d IN $source B] model $model \
                params [concat $geo m $f]]
            lappend devs [dict create name C$d pins [list $drain VC X$d B] model $model \
                params [concat $cascode_geo m $cf]]
        } else {
            lappend devs [dict create name $d pins [list $drain IN $source B] model $model \
                params [concat $geo m $f]]
        }
    }
    set comment "$name: [dict get $p type] mirror [join [dict get $p ratio] :],\
        W=[dict get $p w] L=[dict get $p l], finger pattern [pattern_text [dict get $p units]]"
    if {$cascode} {
        append comment "\ncascode W=[dict get $p cascode_w] L=[dict get $p cascode_l]\
            [join [dict get $p cascode_ratio] :],\
            finger pattern [pattern_text [dict get $p cascode_units]]"
    }
    append comment "\nwritten by bricks::mirror_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
