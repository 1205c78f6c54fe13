# Equation (11) of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage Reference"
# (Liu and Baker), section III: the loop gain 1 / (2 - sqrt(1/K)) with M3 and M4
# equal; 0.667 at K = 4, exactly 1 at K = 1 (the core cannot hold itself).
proc analysis::loop_gain {K} {
    if {$K <= 0} { error "analysis: equation (11) needs K > 0, got $K" }
    return [expr {1.0 / (2.0 - sqrt(1.0 / $K))}]
}
