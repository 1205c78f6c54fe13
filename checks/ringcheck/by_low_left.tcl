# Orders two regions (lists of boxes) by their bounding boxes' lower-left corners, y then x.
proc ringcheck::by_low_left {a b} {
    lassign [ringcheck::bbox $a] ax1 ay1
    lassign [ringcheck::bbox $b] bx1 by1
    if {$ay1 != $by1} { return [expr {$ay1 < $by1 ? -1 : 1}] }
    if {$ax1 != $bx1} { return [expr {$ax1 < $bx1 ? -1 : 1}] }
    return 0
}
