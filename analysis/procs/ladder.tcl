# The trim ladder that the sizes describe, a conductance ladder (docs/analysis.md)
proc analysis::ladder {sizes} {
    set bits [dict get $sizes trim_bits]
    set series [dict get $sizes r_fixed_series]
    set parallel [dict get $sizes r_fixed_parallel]
    if {$bits < 1 || $series < 0 || $parallel < 1} {
        error "analysis: a ladder needs trim_bits >= 1, r_fixed_series >= 0 and\
            r_fixed_parallel >= 1, got $bits, $series and $parallel"
    }

    # Branch k: 2^(bits - 1 - k) units in series
    set branches {}
    for {set k 0} {$k < $bits} {incr k} { lappend branches [expr {1 << ($bits - 1 - $k)}] }

    # Conductances in LSB, one LSB being that of the longest branch
    set lsb_units [lindex $branches 0]
    set fixed [expr {double($lsb_units) / ($series + 1.0 / $parallel)}]
    return [dict create series $series parallel $parallel bits $bits codes [expr {1 << $bits}] \
                branches $branches lsb_units $lsb_units fixed_lsb $fixed]
}
