# VTHN and beta (A/V^2) of a saturated MOSFET from two points (I, VGS) of its diode curve, by
# the square law I = beta/2 (VGS - VT)^2: the two roots sqrt(2I/beta) differ by the VGS step.
# Equal or inverted points (current not rising with VGS) are an error.
proc analysis::fit_square_law {ia va ib vb} {
    if {$ia <= 0 || $ib <= 0} { error "analysis: fit currents must be positive ($ia, $ib)" }
    if {($ib - $ia) * ($vb - $va) <= 0} {
        error "analysis: fit points ($ia A, $va V) and ($ib A, $vb V) do not rise together"
    }
    set s [expr {(sqrt($ib) - sqrt($ia)) / ($vb - $va)}]
    set beta [expr {2.0 * $s * $s}]
    set vth [expr {$va - sqrt(2.0 * $ia / $beta)}]
    return [dict create vth $vth beta $beta]
}
