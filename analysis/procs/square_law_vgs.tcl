# VGS of a saturated MOSFET at current I (A) by the square law, from VT (V) and beta (A/V^2).
proc analysis::square_law_vgs {i vth beta} {
    if {$i < 0 || $beta <= 0} { error "analysis: square law needs I >= 0 and beta > 0" }
    return [expr {$vth + sqrt(2.0 * $i / $beta)}]
}
