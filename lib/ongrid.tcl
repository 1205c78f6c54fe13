# Converts microns to Magic's internal units (5 nm, the grid rule). A value off the grid is an
# error when strict, else it is rounded to the nearest grid point (for derived coordinates,
# which are sums of on-grid numbers and differ from the grid only by float noise).
proc bricks::ongrid {um {strict 0} {what "coordinate"}} {
    set g [rule grid]
    set n [expr {$um / $g}]
    set i [expr {round($n)}]
    if {$strict && abs($n - $i) > 1e-6} {
        error "bricks: $what $um um is not on the ${g} um grid"
    }
    return $i
}
