# The steps between adjacent codes of a list of Vref, one a code (docs/analysis.md)
proc analysis::code_steps {values} {
    if {[llength $values] < 2} { error "analysis: code_steps needs 2 codes or more" }
    set largest -1.0
    set at -1
    set least ""
    for {set c 0} {$c < [llength $values] - 1} {incr c} {
        set s [expr {abs([lindex $values $c+1] - [lindex $values $c])}]
        # Steps that differ only by rounding are equal: the lowest code of them is kept.
        if {$s > $largest * (1.0 + 1e-9)} { set largest $s; set at $c }
        if {$least eq "" || $s < $least} { set least $s }
    }
    return [dict create largest $largest code $at least $least]
}
