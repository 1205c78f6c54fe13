# A value as a finite double, or an error that names what it is: an empty field, a word, nan or
# inf in an input file must stop the analysis, never read as zero.
proc analysis::number {value what} {
    if {![string is double -strict $value] || $value != $value
            || [string match -nocase *inf* $value]} {
        error "analysis: $what must be a finite number, got '$value'"
    }
    return [expr {double($value)}]
}
