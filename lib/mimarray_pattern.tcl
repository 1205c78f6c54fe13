# Derives the group pattern of a MiM array of `rows` x `cols` units from the units of each
# group (`counts`, one a group, for the letters A, B, C ...). Units pair up with their mirror
# image through the array's centre, (r, c) with (rows-1-r, cols-1-c), and each pair goes to one
# group, so that every group has its centroid at the centre. The pairs are dealt in reading
# order, each to the group furthest behind its share, so that the groups interleave. An odd
# number of units leaves the centre unit alone, for the one group with an odd count.
# Returns the rows, top first, as strings of group letters.
proc bricks::mimarray_pattern {rows cols counts} {
    set n [expr {$rows * $cols}]
    set total 0
    foreach k $counts { incr total $k }
    if {$total != $n} {
        error "bricks: MiM groups of [join $counts {, }] units do not fill $rows x $cols units"
    }
    set odd {}
    set g 0
    foreach k $counts {
        if {$k % 2} { lappend odd $g }
        incr g
    }
    if {[llength $odd] > $n % 2} {
        error "bricks: MiM groups of [join $counts {, }] units cannot share a centroid on\
            $rows x $cols units: [expr {$n % 2 ? {only one group may have an odd count} :\
            {every count must be even}}]"
    }
    set letters [lrange {A B C D E F G H} 0 [expr {[llength $counts] - 1}]]
    set cells [lrepeat $n ""]
    set npairs [expr {$n / 2}]
    set given [lrepeat [llength $counts] 0]
    for {set p 0} {$p < $npairs} {incr p} {
        # The group whose share of the pairs dealt so far is furthest behind its own.
        set best -1
        set lag 0
        for {set g 0} {$g < [llength $counts]} {incr g} {
            set want [expr {[lindex $counts $g] / 2}]
            if {[lindex $given $g] >= $want} continue
            set d [expr {double($p + 1) * $want / $npairs - [lindex $given $g]}]
            if {$best < 0 || $d > $lag + 1e-12} { set best $g; set lag $d }
        }
        lset given $best [expr {[lindex $given $best] + 1}]
        lset cells $p [lindex $letters $best]
        lset cells [expr {$n - 1 - $p}] [lindex $letters $best]
    }
    if {$n % 2} {
        lset cells $npairs [lindex $letters [lindex $odd 0]]
    }
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend out [join [lrange $cells [expr {$r*$cols}] [expr {$r*$cols + $cols - 1}]] ""]
    }
    return $out
}
