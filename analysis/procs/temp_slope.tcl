# The slope dy/dT at temperature T of the parabola through three points (T1, y1), (T2, y2),
# (T3, y3) (the kit's -40, 27 and 125 C corners). Two equal temperatures are an error.
proc analysis::temp_slope {points t} {
    if {[llength $points] != 3} { error "analysis: temp_slope needs three points" }
    lassign $points p1 p2 p3
    lassign $p1 t1 y1; lassign $p2 t2 y2; lassign $p3 t3 y3
    if {$t1 == $t2 || $t2 == $t3 || $t1 == $t3} {
        error "analysis: temp_slope needs three distinct temperatures"
    }
    # Derivative of the Lagrange form, in doubles (whole temperatures would divide as integers).
    foreach v {t1 t2 t3 y1 y2 y3 t} { set $v [expr {double([set $v])}] }
    return [expr {$y1 * ((2*$t - $t2 - $t3) / (($t1 - $t2) * ($t1 - $t3)))
                + $y2 * ((2*$t - $t1 - $t3) / (($t2 - $t1) * ($t2 - $t3)))
                + $y3 * ((2*$t - $t1 - $t2) / (($t3 - $t1) * ($t3 - $t2)))}]
}
