# Equation (5) of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage Reference"
# (Liu and Baker), section II: Vref = VGS1 = 2 / (R beta1) (1 - 1/sqrt(K)) + VTHN.
proc analysis::beta_vref {K r beta vth} {
    if {$K < 1 || $r <= 0 || $beta <= 0} {
        error "analysis: equation (5) needs K >= 1, R > 0 and beta1 > 0"
    }
    return [expr {2.0 / ($r * $beta) * (1.0 - 1.0 / sqrt($K)) + $vth}]
}
