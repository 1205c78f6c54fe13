# The mosrow units of one row of a differential pair: its fingers (for example A A A B B B)
# in pairs, with the strip nets. The strip between the two halves is shared by an A and a B
# finger, so it is the tail T; going outwards the strips alternate between the drain of the
# half's device (DA or DB) and T. So every finger has T on one side and its own drain on the
# other, and both halves of a row are mirror images with A and B exchanged.
proc bricks::diffpair_units {row} {
    set n [llength $row]
    set m [expr {$n / 2}]
    if {$n < 2 || $n % 2 != 0} { error "bricks: a pair row needs an even number of fingers" }
    set nets {}
    for {set i 0} {$i <= $n} {incr i} {
        set dev [lindex $row [expr {$i < $m ? 0 : $n - 1}]]
        lappend nets [expr {(abs($m - $i)) % 2 == 0 ? "T" : "D$dev"}]
    }
    set units {}
    for {set u 0} {$u < $m} {incr u} {
        set i [expr {2 * $u}]
        lappend units [dict create devs [lrange $row $i [expr {$i + 1}]] \
            left [lindex $nets $i] middle [lindex $nets [expr {$i + 1}]] \
            right [lindex $nets [expr {$i + 2}]]]
    }
    return $units
}
