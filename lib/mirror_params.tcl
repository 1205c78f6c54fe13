# Reads and checks the parameters of an interdigitated current mirror, before anything is
# drawn or written. Returns a dict of the checked values, the unit pattern and the ports.
#   -type nmos|pmos  -w W  -l L     one finger (checked against the kit by check_mos)
#   -ratio N         the output carries N times the input current (1:N)
#   -fingers F       fingers of the input device A (even: units are pairs); B has N x F
#   -pattern P       optional finger pattern (one letter a finger); derived when not given
#   -cascode 0|1     a cascode row above, gates on port VC; the main gates then go to IN
#   -split 0|1       a source port for each device (SA, SB), the diffusion broken between them
# Ports: IN OUT [VC] S|SA SB B, with B the guard ring, the only body tie.
proc bricks::mirror_params {args} {
    set p [read_options mirror {-type -w -l -ratio -fingers -pattern -cascode -split} \
        {-ratio 1 -pattern "" -cascode 0 -split 0} {-type -w -l -fingers} $args]
    set type [dict get $p -type]
    set w [dict get $p -w]
    set l [dict get $p -l]
    set model [check_mos $type $w $l]
    set ratio [dict get $p -ratio]
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "bricks: mirror ratio must be a whole number of 1 or more, got '$ratio'"
    }
    set f [dict get $p -fingers]
    if {![string is integer -strict $f] || $f < 2 || $f % 2 != 0} {
        error "bricks: mirror fingers must be an even number of 2 or more, got '$f'"
    }
    foreach k {-cascode -split} {
        if {[dict get $p $k] ni {0 1}} {
            error "bricks: mirror $k must be 0 or 1, got '[dict get $p $k]'"
        }
    }
    if {[dict get $p -pattern] eq ""} {
        set units [centroid_pattern $ratio [expr {$f / 2}]]
    } else {
        set units [pattern_units [dict get $p -pattern] $ratio $f]
    }
    set cascode [dict get $p -cascode]
    set split [dict get $p -split]
    set ports {IN OUT}
    if {$cascode} { lappend ports VC }
    if {$split} { lappend ports SA SB } else { lappend ports S }
    lappend ports B
    return [dict create type $type model $model w [number $w W] l [number $l L] \
        ratio $ratio fingers $f units $units cascode $cascode split $split ports $ports]
}
