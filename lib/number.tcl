# Reads a parameter as a number; anything else (empty, a word, nan) stops with a clear error.
proc bricks::number {value what} {
    if {![string is double -strict $value] || $value != $value} {
        error "bricks: $what must be a number, got '$value'"
    }
    return [expr {double($value)}]
}
