# The SPICE netlist of a unit-resistor array, from the same parameters as bricks::resarray:
# one res_xhigh_po line a unit (the kit's model takes one w and one l), unit k between nodes
# k-1 and k of the chain, and one line for each end dummy, both its ends on the dummy net.
# Every body is B.
proc bricks::resarray_netlist {name args} {
    set p [resarray_params {*}$args]
    set model [dict get $p model]
    set l [dict get $p l]
    set nodes [dict get $p nodes]
    set d [dict get $p dummy]
    set devs {}
    for {set k 1} {$k <= [dict get $p units]} {incr k} {
        set pins [list [lindex $nodes [expr {$k-1}]] [lindex $nodes $k] B]
        lappend devs [dict create name R$k pins $pins model $model params [list l [format %g $l]]]
    }
    foreach end {1 2} {
        lappend devs [dict create name RD$end pins [list $d $d B] model $model params [list l [format %g $l]]]
    }
    set taps [dict get $p taps]
    set comment "$name: [dict get $p units] units of res_xhigh_po w=[dict get $p w] l=[format %g $l] in\
        series from LO to HI, taps [expr {[llength $taps] ? [join $taps {, }] : {none}}],\
        end dummies on [dict get $p dummy]\nwritten by bricks::resarray_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
