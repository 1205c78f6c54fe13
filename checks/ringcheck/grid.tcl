# Lays a region's boxes on a grid made of their own edges (coordinate compression) and marks
# each cell 1 (the region), 0 (outside: reached from beyond the region's bounding box through
# cells not of the region, moving to any of the eight neighbours, so that a gap of any width,
# or a touch at a corner point, lets the outside in) or 2 (a hole: enclosed by the region).
# Returns a dict: xs, ys (the edges, sorted, with one more on each side), state (row by row).
proc ringcheck::grid {boxes} {
    lassign [ringcheck::bbox $boxes] bx1 by1 bx2 by2
    set xs [list [expr {$bx1 - 1}] [expr {$bx2 + 1}]]
    set ys [list [expr {$by1 - 1}] [expr {$by2 + 1}]]
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xi [dict create]; set i 0
    foreach x $xs { dict set xi $x $i; incr i }
    set yi [dict create]; set j 0
    foreach y $ys { dict set yi $y $j; incr j }
    set state [lrepeat [expr {$nx * $ny}] 2]
    foreach b $boxes {
        lassign $b x1 y1 x2 y2
        for {set j [dict get $yi $y1]} {$j < [dict get $yi $y2]} {incr j} {
            for {set i [dict get $xi $x1]} {$i < [dict get $xi $x2]} {incr i} {
                lset state [expr {$j * $nx + $i}] 1
            }
        }
    }
    # The corner cell lies beyond the bounding box: outside. Flood the outside from it.
    lset state 0 0
    set stack [list 0 0]
    while {[llength $stack]} {
        set j [lindex $stack end]
        set i [lindex $stack end-1]
        set stack [lrange $stack 0 end-2]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set c [expr {$j + $dj}]
            if {$a < 0 || $c < 0 || $a >= $nx || $c >= $ny} continue
            set k [expr {$c * $nx + $a}]
            if {[lindex $state $k] == 2} {
                lset state $k 0
                lappend stack $a $c
            }
        }
    }
    return [dict create xs $xs ys $ys state $state]
}
