# The least-squares slope dVref/dR of rows {R_kohm Vref_V}, in mV per kOhm. Fewer than two
# rows, or all R equal (no slope to fit), is an error.
proc analysis::fit_slope {rows} {
    set n [llength $rows]
    if {$n < 2} { error "analysis: fit_slope needs 2 rows or more, got $n" }
    set sx 0.0
    set sy 0.0
    set i 0
    set spread 0
    foreach row $rows {
        if {[llength $row] != 2} { error "analysis: row $i must be {R Vref}, got '$row'" }
        set sx [expr {$sx + [number [lindex $row 0] "R of row $i"]}]
        set sy [expr {$sy + [number [lindex $row 1] "Vref of row $i"]}]
        if {[lindex $row 0] != [lindex $rows 0 0]} { set spread 1 }
        incr i
    }
    # Checked on the values, not on the sum of squares: rounding may leave that just above 0.
    if {!$spread} { error "analysis: all $n rows have R = [lindex $rows 0 0]: no slope to fit" }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach row $rows {
        lassign $row x y
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    return [expr {1000.0 * $sxy / $sxx}]
}
