# The R (Ohm) of zero TC: equation (6) of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage Reference"
# (Liu and Baker), section II, set to zero as in equations
# (8) and (9), with the kit's slopes in place of the paper's 2-micron figures:
#   dVTHN/dT = Vov (1/R dR/dT + 1/beta1 dbeta1/dT), Vov = 2 (1 - 1/sqrt(K)) / (R beta1),
# so Vov0 = dVTHN/dT / (alpha_R + alpha_beta) and R0 = 2 (1 - 1/sqrt(K)) / (beta1 Vov0).
# Slopes in V/K and 1/K. When no positive Vov cancels the VTHN slope there is no such R: error.
proc analysis::zero_tc_r {K beta dvth_dt alpha_r alpha_beta} {
    set c [expr {2.0 * (1.0 - 1.0 / sqrt($K))}]
    set a [expr {$alpha_r + $alpha_beta}]
    if {$c <= 0 || $a == 0 || $dvth_dt / $a <= 0} {
        error "analysis: no zero-TC R (K = $K, dVTHN/dT = $dvth_dt, alpha_R + alpha_beta = $a)"
    }
    set vov [expr {$dvth_dt / $a}]
    return [dict create r [expr {$c / ($beta * $vov)}] vov $vov]
}
