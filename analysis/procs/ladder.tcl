# The trim ladder that the sizes describe: r_fixed_units always in the path, and bit k a segment
# of trim_lsb_units x 2^k units, shorted while bit k is high. Returns a dict {fixed lsb bits
# codes weights}, weights the units of each bit's segment from bit 0 up.
proc analysis::ladder {sizes} {
    set bits [dict get $sizes trim_bits]
    set lsb [dict get $sizes trim_lsb_units]
    set weights {}
    for {set k 0} {$k < $bits} {incr k} { lappend weights [expr {$lsb << $k}] }
    return [dict create fixed [dict get $sizes r_fixed_units] lsb $lsb bits $bits \
                codes [expr {1 << $bits}] weights $weights]
}
