# R (Ohm) of the ladder at CODE with units of R_UNIT Ohm: every segment whose bit is low is in
# the path. Vref rises with the code, as R falls. The switches' Ron is not counted here (the
# schematic's trim bench sees it). A code outside 0 .. 2^bits - 1 is an error.
proc analysis::ladder_r {ladder r_unit code} {
    if {$code != int($code) || $code < 0 || $code >= [dict get $ladder codes]} {
        error "analysis: trim code $code outside 0 .. [expr {[dict get $ladder codes] - 1}]"
    }
    set units [dict get $ladder fixed]
    set k 0
    foreach w [dict get $ladder weights] {
        if {!(($code >> $k) & 1)} { incr units $w }
        incr k
    }
    return [expr {$units * $r_unit}]
}
