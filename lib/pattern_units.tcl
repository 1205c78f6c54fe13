# A finger pattern given by the caller (BBAABB, one letter a finger) as units of two fingers
proc bricks::pattern_units {pattern fingers} {
    set letters [lrange {A B C D E F G H} 0 [expr {[llength $fingers] - 1}]]
    if {![regexp "^\[[join $letters {}]\]+\$" $pattern]} {
        error "bricks: pattern '$pattern' may hold only the letters [join $letters {, }]"
    }
    foreach d $letters f $fingers {
        set got [regexp -all $d $pattern]
        if {$got != $f} {
            error "bricks: pattern '$pattern' has $got $d fingers, not the $f that the ratio asks"
        }
    }
    if {[string length $pattern] % 2 != 0} {
        error "bricks: pattern '$pattern' has an odd number of fingers; units are pairs"
    }
    set units {}
    foreach {x y} [split $pattern ""] {
        if {$x ne $y} {
            error "bricks: pattern '$pattern' pairs $x with $y; each unit of two fingers\
                shares its drain and must be one device"
        }
        lappend units $x
    }
    return $units
}
