# The unit pattern of devices A, B, C ... about one common centroid (docs/prims.md)
proc bricks::centroid_pattern {counts} {
    if {[catch {llength $counts} n] || $n < 2 || $n > 8} {
        error "bricks: unit counts '$counts' must list 2 to 8 devices"
    }
    set odd {}
    set total 0
    set k 0
    foreach u $counts {
        if {![string is integer -strict $u] || $u < 1} {
            error "bricks: unit count must be a whole number of 1 or more, got '$u'"
        }
        if {$u % 2} { lappend odd $k }
        incr total $u
        incr k
    }
    set letters [lrange {A B C D E F G H} 0 [expr {$n - 1}]]
    if {[llength $odd] > 1} {
        set which [join [lmap k $odd {lindex $letters $k}] ", "]
        error "bricks: units [join $counts :] of devices [join $letters {, }] have no common\
            centroid: $which each have an odd count, and only one device can take the middle"
    }
    set half [expr {$total / 2}]
    set left {}
    set given [lrepeat $n 0]
    for {set p 0} {$p < $half} {incr p} {
        set best -1
        set lag 0
        for {set k 0} {$k < $n} {incr k} {
            set want [expr {[lindex $counts $k] / 2}]
            if {[lindex $given $k] >= $want} continue
            set d [expr {double($p + 1) * $want / $half - [lindex $given $k]}]
            if {$best < 0 || $d >= $lag - 1e-9} { set best $k; set lag $d }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lappend left [lindex $letters $best]
    }
    set middle [expr {[llength $odd] ? [lindex $letters [lindex $odd 0]] : {}}]
    return [concat $left $middle [lreverse $left]]
}
