# The states (see ringcheck::grid) of the grid cells that the box {x1 y1 x2 y2} covers with
# some area, with a 0 for any part of the box beyond the grid.
proc ringcheck::cells_of {grid box} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set state [dict get $grid state]
    set nx [expr {[llength $xs] - 1}]
    lassign $box x1 y1 x2 y2
    set out {}
    if {$x1 < [lindex $xs 0] || $x2 > [lindex $xs end] || $y1 < [lindex $ys 0] || $y2 > [lindex $ys end]} {
        lappend out 0
    }
    # The cells from the one holding x1 (its left edge at or below x1) to the last left of x2.
    set i0 [expr {max(0, [lsearch -integer -sorted -bisect $xs $x1])}]
    set j0 [expr {max(0, [lsearch -integer -sorted -bisect $ys $y1])}]
    for {set j $j0} {$j < [llength $ys] - 1 && [lindex $ys $j] < $y2} {incr j} {
        if {[lindex $ys [expr {$j + 1}]] <= $y1} continue
        for {set i $i0} {$i < $nx && [lindex $xs $i] < $x2} {incr i} {
            if {[lindex $xs [expr {$i + 1}]] <= $x1} continue
            lappend out [lindex $state [expr {$j * $nx + $i}]]
        }
    }
    return $out
}
