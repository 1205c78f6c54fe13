# The indices (0-based) of the rows of a table {R Vref}, given in table order, that break the
# monotone relation of R and Vref. R's direction is the majority sign of its steps between
# neighbouring rows (a zero step counts for neither). The breaks are the fewest rows whose
# removal leaves R stepping strictly that way from each kept row to the next (an equal R is a
# break); ties keep the earlier rows, so the result is that of a walk from the first row keeping
# the last row that fitted, wherever that walk flags no more. The plain walk is not used: when
# the first row is the break (the table in the other order) it flags every row after it.
# Fewer than 3 rows, or no majority direction, is an error.
proc analysis::monotone_breaks {rows} {
    set n [llength $rows]
    if {$n < 3} { error "analysis: monotone_breaks needs 3 rows or more, got $n" }
    set r {}
    set i 0
    foreach row $rows {
        if {[llength $row] != 2} { error "analysis: row $i must be {R Vref}, got '$row'" }
        lappend r [number [lindex $row 0] "R of row $i"]
        number [lindex $row 1] "Vref of row $i"
        incr i
    }
    set up 0
    set down 0
    for {set i 1} {$i < $n} {incr i} {
        set step [expr {[lindex $r $i] - [lindex $r $i-1]}]
        if {$step > 0} { incr up } elseif {$step < 0} { incr down }
    }
    if {$up == $down} {
        error "analysis: R steps up $up times and down $down times: no direction to judge breaks by"
    }
    set dir [expr {$up > $down ? 1 : -1}]
    # len(i): the longest run of rows kept that ends at row i; prev(i): the row kept before it,
    # the earliest of the best.
    for {set i 0} {$i < $n} {incr i} {
        set len($i) 1
        set prev($i) -1
        for {set j 0} {$j < $i} {incr j} {
            if {$dir * ([lindex $r $i] - [lindex $r $j]) > 0 && $len($j) + 1 > $len($i)} {
                set len($i) [expr {$len($j) + 1}]
                set prev($i) $j
            }
        }
    }
    set end 0
    for {set i 1} {$i < $n} {incr i} {
        if {$len($i) > $len($end)} { set end $i }
    }
    for {set i $end} {$i >= 0} {set i $prev($i)} { set keep($i) 1 }
    set breaks {}
    for {set i 0} {$i < $n} {incr i} {
        if {![info exists keep($i)]} { lappend breaks $i }
    }
    return $breaks
}
