# Reads a finger pattern given by the caller (for example BBAABB: one letter a finger, A the
# input device, B the output) and returns it as units of two fingers. The pattern must pair up
# into units of one device each (so that no drain strip is shared by A and B) and hold
# ratio x as many B fingers as A fingers, and exactly the A fingers asked for; else an error.
proc bricks::pattern_units {pattern ratio afingers} {
    if {![regexp {^[AB]+$} $pattern]} {
        error "bricks: pattern '$pattern' may hold only the letters A and B"
    }
    set na [regexp -all {A} $pattern]
    set nb [regexp -all {B} $pattern]
    if {$na != $afingers} {
        error "bricks: pattern '$pattern' has $na A fingers, not the $afingers asked for"
    }
    if {$nb != $ratio * $na} {
        error "bricks: pattern '$pattern' has $na A and $nb B fingers, which is not 1:$ratio"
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
