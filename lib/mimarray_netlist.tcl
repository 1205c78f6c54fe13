# The SPICE netlist of a MiM capacitor array, from the same parameters as bricks::mimarray:
# one cap_mim_m3_1 line a unit (the kit's model takes one w and one l), top plate first, row
# by row from the top as the pattern reads, then one line for each dummy unit of the ring,
# its top plate tied to the bottom plate.
proc bricks::mimarray_netlist {name args} {
    set p [mimarray_params {*}$args]
    set model sky130_fd_pr__cap_mim_m3_1
    set size [list w [format %g [dict get $p w]] l [format %g [dict get $p l]]]
    set rows [dict get $p rows]
    set cols [dict get $p cols]
    set devs {}
    set k 0
    foreach row [dict get $p pattern] {
        foreach g [split $row ""] {
            incr k
            lappend devs [dict create name C$k pins [list T$g BOT] model $model params $size]
        }
    }
    set nd [expr {2*($rows + $cols) + 4}]
    for {set k 1} {$k <= $nd} {incr k} {
        lappend devs [dict create name CD$k pins {BOT BOT} model $model params $size]
    }
    set comment "$name: $rows x $cols units of cap_mim_m3_1 w=[format %g [dict get $p w]]\
        l=[format %g [dict get $p l]], groups [join [dict get $p ratio] :] as\
        [join [dict get $p pattern] /], $nd dummies round them\nwritten by\
        bricks::mimarray_netlist from its parameters"
    return [netlist $name [dict get $p ports] $devs $comment]
}
