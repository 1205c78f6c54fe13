# The R (Ohm) for which equation (5) gives VTARGET: R = 2 (1 - 1/sqrt(K)) / (beta1 (VTARGET -
# VTHN)). A target at or below VTHN, or K = 1, has no such R: an error.
proc analysis::trim_r {K beta vth vtarget} {
    set c [expr {2.0 * (1.0 - 1.0 / sqrt($K))}]
    if {$c <= 0 || $vtarget <= $vth || $beta <= 0} {
        error "analysis: no R gives Vref = $vtarget V with K = $K, VTHN = $vth V"
    }
    return [expr {$c / ($beta * ($vtarget - $vth))}]
}
