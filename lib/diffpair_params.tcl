# Reads and checks the parameters of a common-centroid differential pair, before anything is
# drawn or written. Returns a dict of the checked values, the finger order of each row and the
# ports.
#   -type nmos|pmos  -w W  -l L     one finger (checked against the kit by check_mos)
#   -fingers F       fingers of each device (even, 2 or more): F/2 of them in each of two rows
# The two rows form a cross-quad: the lower row holds device A's F/2 fingers on the left and
# B's on the right, the upper row the same with A and B exchanged, so the centroids of A and B
# coincide in x and in y.
# Ports: DA DB GA GB T B (drains, gates, the shared tail, and B the guard ring, the only body
# tie).
proc bricks::diffpair_params {args} {
    set known {-type -w -l -fingers}
    set p [read_options diffpair $known {} $known $args]
    set type [dict get $p -type]
    set w [dict get $p -w]
    set l [dict get $p -l]
    set model [check_mos $type $w $l]
    set f [dict get $p -fingers]
    if {![string is integer -strict $f] || $f < 2 || $f % 2 != 0} {
        error "bricks: diffpair fingers must be an even number of 2 or more\
            (half of them in each row), got '$f'"
    }
    set m [expr {$f / 2}]
    set lower [concat [lrepeat $m A] [lrepeat $m B]]
    set upper [concat [lrepeat $m B] [lrepeat $m A]]
    return [dict create type $type model $model w [number $w W] l [number $l L] \
        fingers $f rows [list $lower $upper] ports {DA DB GA GB T B}]
}
