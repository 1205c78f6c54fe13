# A unit-resistor array's netlist: a line a unit along the serpentine, then the dummies
proc bricks::resarray_netlist {name args} {
    set p [resarray_params {*}$args]
    set model [dict get $p model]
    set l [list l [format %g [dict get $p l]]]
    set d [dict get $p dummy]
    set devs {}
    set k 0
    foreach pins [dict get $p pins] {
        incr k
        lappend devs [dict create name R$k pins [list {*}$pins B] model $model params $l]
    }
    set rows [dict get $p rows]
    set per [dict get $p per_row]
    set dummies [expr {2*$rows + $rows*$per - [dict get $p units]}]
    for {set k 1} {$k <= $dummies} {incr k} {
        lappend devs [dict create name RD$k pins [list $d $d B] model $model params $l]
    }
    set taps [dict get $p taps]
    set chains [dict get $p chains]
    if {[llength $chains] == 1} {
        set chained "in series from LO to HI"
    } else {
        set chained "in chains [join [lmap ch $chains {join $ch { }}] {, }]"
    }
    set folded [expr {$rows > 1 ? " in $rows rows of $per" : ""}]
    set comment "$name: [dict get $p units] units of res_xhigh_po w=[dict get $p w] l=[format %g [dict get $p l]]\
        $chained$folded, taps [expr {[llength $taps] ? [join $taps {, }] : {none}}],\
        end dummies on $d\nwritten by bricks::resarray_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
