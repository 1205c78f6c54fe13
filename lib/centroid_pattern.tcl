# Derives the unit pattern of a 1:ratio pair of devices A and B around a common centroid.
# A unit is two fingers that share a drain strip between source strips (S A D A S), so the
# row's sources face each other and only like devices ever share a drain. The pattern is a
# palindrome of `aunits` A units and ratio x aunits B units, with the A units spread evenly
# over each half, so both devices have their centroid at the middle of the row. A palindrome
# exists unless both counts are odd; then no common centroid can be drawn and it is an error.
proc bricks::centroid_pattern {ratio aunits} {
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "bricks: ratio must be a whole number of 1 or more, got '$ratio'"
    }
    if {![string is integer -strict $aunits] || $aunits < 1} {
        error "bricks: unit count must be a whole number of 1 or more, got '$aunits'"
    }
    set a $aunits
    set b [expr {$ratio * $a}]
    if {$a % 2 == 1 && $b % 2 == 1} {
        error "bricks: $a unit(s) of A and $b of B have no common centroid\
            (both odd): give A a multiple of [expr {4}] fingers at ratio 1:$ratio"
    }
    set n [expr {$a + $b}]
    set half [expr {$n / 2}]
    set ah [expr {$a / 2}]
    set left [lrepeat $half B]
    for {set k 0} {$k < $ah} {incr k} {
        set p [expr {int(floor(($k + 0.5) * $half / double($ah)))}]
        lset left $p A
    }
    set mid {}
    if {$n % 2 == 1} {
        set mid [expr {$a % 2 == 1 ? "A" : "B"}]
    }
    return [concat $left $mid [lreverse $left]]
}
