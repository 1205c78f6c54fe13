# R (Ohm) of the ladder at CODE, with units of R_UNIT Ohm and the switches' Ron not counted
proc analysis::ladder_r {ladder r_unit code} {
    if {$code != int($code) || $code < 0 || $code >= [dict get $ladder codes]} {
        error "analysis: trim code $code outside 0 .. [expr {[dict get $ladder codes] - 1}]"
    }

    # Conductance in units' conductance: the fixed part, then each branch whose bit is high
    set g [expr {1.0 / ([dict get $ladder series] + 1.0 / [dict get $ladder parallel])}]
    set k 0
    foreach units [dict get $ladder branches] {
        if {($code >> $k) & 1} { set g [expr {$g + 1.0 / $units}] }
        incr k
    }
    return [expr {$r_unit / $g}]
}
