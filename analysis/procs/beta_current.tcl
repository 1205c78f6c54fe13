# Equation (4) of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage Reference"
# (Liu and Baker), section II: the branch current (A) of the beta multiplier,
# I = 2 / (R^2 beta1) (1 - 1/sqrt(K))^2, from R (Ohm), beta1 (A/V^2) and K. K = 1 gives 0.
proc analysis::beta_current {K r beta} {
    if {$K < 1 || $r <= 0 || $beta <= 0} {
        error "analysis: equation (4) needs K >= 1, R > 0 and beta1 > 0"
    }
    set c [expr {1.0 - 1.0 / sqrt($K)}]
    return [expr {2.0 / ($r * $r * $beta) * $c * $c}]
}
