# The trim at one corner by equations (4) and (5), every code of the ladder (docs/analysis.md)
proc analysis::trim_plan {K beta vth r_unit ladder vtarget {eta 0}} {
    # M2's body effect taken as an R of (1 + ETA) R
    set r_unit [expr {$r_unit * (1.0 + $eta)}]
    set n [dict get $ladder codes]
    set v {}
    for {set c 0} {$c < $n} {incr c} {
        lappend v [beta_vref $K [ladder_r $ladder $r_unit $c] $beta $vth]
    }

    # Code nearest the target
    set best 0
    for {set c 1} {$c < $n} {incr c} {
        if {abs([lindex $v $c] - $vtarget) < abs([lindex $v $best] - $vtarget)} { set best $c }
    }

    # Steps over every code, and the LSB beside the trimmed code
    set steps [code_steps $v]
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
        err_mv [expr {([lindex $v $best] - $vtarget) * 1e3}] lsb_mv [expr {$lsb * 1e3}] \
        step_mv [expr {[dict get $steps largest] * 1e3}] step_code [dict get $steps code] \
        step_least_mv [expr {[dict get $steps least] * 1e3}] \
        vref_lo $lo vref_hi $hi in_range [expr {$vtarget >= $lo && $vtarget <= $hi}] \
        r [expr {$r / (1.0 + $eta)}] i [beta_current $K $r $beta]]
}
