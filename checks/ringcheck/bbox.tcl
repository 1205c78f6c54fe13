# The bounding box {x1 y1 x2 y2} of a list of boxes (an empty list is an error).
proc ringcheck::bbox {boxes} {
    if {[llength $boxes] == 0} { error "no boxes" }
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach b $boxes {
        lassign $b a c d e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$c)}]
        set x2 [expr {max($x2,$d)}]; set y2 [expr {max($y2,$e)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
