# Splits boxes {x1 y1 x2 y2} into connected regions: two boxes join when they overlap or share
# an edge of some length (a touch at a corner point alone does not join them). Returns a list
# of regions, each a list of its boxes, in the order of their lowest-left box.
proc ringcheck::regions {boxes} {
    set boxes [lsort -integer -index 0 $boxes]
    set n [llength $boxes]
    set up {}
    for {set i 0} {$i < $n} {incr i} { lappend up $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $boxes $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $boxes $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            set ox [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
            set oy [expr {min($ay2,$by2) - max($ay1,$by1)}]
            if {($ox > 0 && $oy >= 0) || ($oy > 0 && $ox >= 0)} {
                set ri [ringcheck::root up $i]
                set rj [ringcheck::root up $j]
                if {$ri != $rj} { lset up [expr {max($ri,$rj)}] [expr {min($ri,$rj)}] }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [ringcheck::root up $i] [lindex $boxes $i]
    }
    set out [dict values $groups]
    return [lsort -command ringcheck::by_low_left $out]
}
