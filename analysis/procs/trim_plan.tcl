# The trim at one corner by equations (4) and (5): Vref at every code of the ladder, the code
# closest to VTARGET (as the benches' search keeps it, design review R18), its error, the LSB
# there (the larger of the steps to its two neighbours, design review R11), and the largest step
# between adjacent codes over every code with the lower code of that pair (R16: at the code of
# least R, the highest). in_range is 1 when the target lies between the end codes' Vref.
# ETA is M2's body effect: its VTH rises by ETA I R, which equations (4) and (5) take as an R of
# (1 + ETA) R (0 gives the paper's equations). r and i: the ladder's R at the code, and I.
proc analysis::trim_plan {K beta vth r_unit ladder vtarget {eta 0}} {
    set r_unit [expr {$r_unit * (1.0 + $eta)}]
    set n [dict get $ladder codes]
    set v {}
    for {set c 0} {$c < $n} {incr c} {
        lappend v [beta_vref $K [ladder_r $ladder $r_unit $c] $beta $vth]
    }
    set best 0
    for {set c 1} {$c < $n} {incr c} {
        if {abs([lindex $v $c] - $vtarget) < abs([lindex $v $best] - $vtarget)} { set best $c }
    }
    set maxstep -1.0
    set maxat -1
    for {set c 0} {$c < $n - 1} {incr c} {
        set s [expr {abs([lindex $v $c+1] - [lindex $v $c])}]
        if {$s > $maxstep} { set maxstep $s; set maxat $c }
    }
    set lsb 0.0
    foreach c [list [expr {$best - 1}] $best] {
        if {$c >= 0 && $c < $n - 1} {
            set lsb [expr {max($lsb, abs([lindex $v $c+1] - [lindex $v $c]))}]
        }
    }
    set lo [expr {min([lindex $v 0], [lindex $v end])}]
    set hi [expr {max([lindex $v 0], [lindex $v end])}]
    set r [ladder_r $ladder $r_unit $best]
    return [dict create code $best vref [lindex $v $best] \
        err_mv [expr {([lindex $v $best] - $vtarget) * 1e3}] \
        lsb_mv [expr {$lsb * 1e3}] step_mv [expr {$maxstep * 1e3}] step_code $maxat \
        vref_lo $lo vref_hi $hi in_range [expr {$vtarget >= $lo && $vtarget <= $hi}] \
        r [expr {$r / (1.0 + $eta)}] i [beta_current $K $r $beta]]
}
