# The startup bench's measure and the bench itself, on stand-in decks

# tests/cases/startup_standin.sp: Vref a piecewise-linear source and a resistive load. The
# figures a run must print are worked out here from its waveform.
proc startup_run {tag {edits {}}} {
    standin_run startup_bench $tag startup_standin \
        {STARTUP_MEASURE benches/bmr/startup_measure.inc} $edits
}

# The last time, in s, at which the PWL waveform PTS {t0 v0 t1 v1 ...} (held after its last
# point until TEND) lies outside VOP +/- 1 %; TEND if it ends outside, 0 if it never is.
proc startup_last_out {pts vop tend} {
    set lo [expr {0.99 * $vop}]
    set hi [expr {1.01 * $vop}]
    lappend pts $tend [lindex $pts end]
    set last 0.0
    foreach {t0 v0} [lrange $pts 0 end-2] {t1 v1} [lrange $pts 2 end] {
        if {$t1 eq ""} break
        foreach edge [list $lo $hi] {
            # A crossing of the edge on this piece: the waveform leaves or enters the band there.
            if {($v0 - $edge) * ($v1 - $edge) < 0} {
                set last [expr {max($last, $t0 + ($edge - $v0) / ($v1 - $v0) * ($t1 - $t0))}]
            }
        }
    }
    set vend [lindex $pts end]
    if {$vend < $lo || $vend > $hi} { set last $tend }
    return $last
}

# Pairs of tests/cases/startup_standin.sp's PWL line and its replacement for PTS (in us and V).
proc startup_pwl {pts} {
    set words {}
    foreach {t v} $pts { lappend words ${t}u $v }
    list {Vref vref 0 pwl(0 0 20u 0.75)} "Vref vref 0 pwl([join $words { }])"
}

# What is wrong with RUN, which must end normally with t_settle_us at WANT us or at most one
# step (10 ns) later, and i_end_ua at IEND uA to 1e-6 of it.
proc startup_wrong {run want {iend 10.0}} {
    lassign $run status out
    set bad {}
    if {$status != 0} { lappend bad "exit $status" }
    if {![regexp -line {^t_settle_us = (\S+)$} $out -> got]} {
        return [lappend bad "no t_settle_us line in:\n$out"]
    }
    if {$got < $want - 1e-6 || $got > $want + 0.0101} { lappend bad "t_settle_us $got, not $want" }
    if {![regexp -line {^i_end_ua = (\S+)$} $out -> i]} {
        return [lappend bad "no i_end_ua line"]
    }
    if {abs($i - $iend) > 1e-6 * $iend} { lappend bad "i_end_ua $i, not $iend" }
    if {[regexp -nocase -line {^\s*error} $out]} { lappend bad "an error line in:\n$out" }
    return $bad
}

# A run that must be voided: {exit-status 1-if-a-line-matches-GLOB 1-if-a-t_settle_us-line}.
proc startup_voided {run glob} {
    lassign $run status out
    set matched 0
    foreach line [split $out \n] {
        if {[string match $glob $line]} { set matched 1 }
    }
    list $status $matched [regexp -line {^t_settle_us = } $out]
}

# t_settle_us for PTS (us, V) as the specification defines it, tramp 1 us, the run 61 us long.
proc startup_want {pts} {
    set s {}
    foreach {t v} $pts { lappend s [expr {$t * 1e-6}] $v }
    set last [startup_last_out $s 0.75 61e-6]
    expr {max(0.0, ($last - 1e-6) * 1e6)}
}

test startup-rise-enters-late {a rise to Vop in 20 us: in the band from 19.8 us, 18.8 us past the ramp} -body {
    set pts {0 0 20 0.75}
    list [startup_wrong [startup_run rise] [startup_want $pts]] [format %.3f [startup_want $pts]]
} -result {{} 18.800}

test startup-in-band-before-ramp-end {a rise to Vop in 0.5 us: 0 past the ramp} -body {
    set pts {0 0 0.5 0.75}
    list [startup_wrong [startup_run early [startup_pwl $pts]] [startup_want $pts]] [startup_want $pts]
} -result {{} 0.0}

test startup-never-enters {Vref held at 0.5 V: the run's length past the ramp, 60 us} -body {
    set pts {0 0 5 0.5}
    list [startup_wrong [startup_run never [startup_pwl $pts]] [startup_want $pts]] [startup_want $pts]
} -result {{} 60.0}

test startup-overshoot-leaves-from-above {an overshoot to 0.8 V: back through the upper edge at 13.5 us} -body {
    set pts {0 0 5 0.8 15 0.75}
    list [startup_wrong [startup_run above [startup_pwl $pts]] [startup_want $pts]] [format %.3f [startup_want $pts]]
} -result {{} 12.500}

test startup-two-dips-later-counts {a short dip at 8 us, a long one at 30 us: the later one counts} -body {
    set pts {0 0 5 0.75 8 0.75 8.5 0.74 9 0.75 30 0.75 31 0.70 32 0.75}
    list [startup_wrong [startup_run dips_later [startup_pwl $pts]] [startup_want $pts]] [format %.3f [startup_want $pts]]
} -result {{} 30.850}

test startup-two-dips-earlier-greater {a long dip at 8 us, a short one at 30 us: still the later one} -body {
    set pts {0 0 5 0.75 8 0.75 12 0.60 20 0.75 30 0.75 30.5 0.74 31 0.75}
    list [startup_wrong [startup_run dips_earlier [startup_pwl $pts]] [startup_want $pts]] [format %.3f [startup_want $pts]]
} -result {{} 29.625}

test startup-current-sense {a 90 kOhm load reads 20 uA, drawn from VDD} -body {
    startup_wrong [startup_run load90k {{Rload vdd 0 180k} {Rload vdd 0 90k}}] 18.8 20.0
} -result {}

test startup-node-just-inside-top-passes {x at V(vdd) + 49.9 mV for a moment at 30.5 us: no void} -body {
    startup_wrong [startup_run inside_top {{Vx x 0 pwl(0 0 1u 0.5)} {Vx x 0 pwl(0 0 1u 0.5 30u 0.5 30.5u 1.8499 31u 0.5)}}] 18.8
} -result {}

test startup-node-just-past-top-voids {x at V(vdd) + 50.1 mV for a moment at 30.5 us voids the run} -body {
    startup_voided [startup_run past_top {{Vx x 0 pwl(0 0 1u 0.5)} {Vx x 0 pwl(0 0 1u 0.5 30u 0.5 30.5u 1.8501 31u 0.5)}}] \
        {startup: x reaches * or V(vdd) + 0.0501* V, in the run, outside*}
} -result {1 1 0}

test startup-node-just-inside-bottom-passes {x at -49.9 mV for a moment at 30.5 us: no void} -body {
    startup_wrong [startup_run inside_bottom {{Vx x 0 pwl(0 0 1u 0.5)} {Vx x 0 pwl(0 0 1u 0.5 30u 0.5 30.5u -0.0499 31u 0.5)}}] 18.8
} -result {}

test startup-node-just-past-bottom-voids {x at -50.1 mV for a moment at 30.5 us voids the run} -body {
    startup_voided [startup_run past_bottom {{Vx x 0 pwl(0 0 1u 0.5)} {Vx x 0 pwl(0 0 1u 0.5 30u 0.5 30.5u -0.0501 31u 0.5)}}] \
        {startup: x reaches -0.0501* V, or V(vdd) + * V, in the run, outside*}
} -result {1 1 0}

test startup-node-missing-voids {bmr_nets naming a node that the deck lacks voids the run} -body {
    startup_voided [startup_run missing_net {{( vdd vref x )} {( vdd vref x nosuch )}}] \
        {startup: nosuch not found after the transient}
} -result {1 1 0}

test startup-no-vref-voids {no node vref voids the run} -body {
    startup_voided [startup_run no_vref {{Vref vref 0} {Vref vout 0} {( vdd vref x )} {( vdd x )}}] \
        {startup: vref not found after the transient}
} -result {1 1 0}

test startup-no-band-centre-voids {no su_vop (the search's Vref) voids the run} -body {
    startup_voided [startup_run no_vop {{let su_vop = 0.75} {}}] \
        {startup: no band centre (su_vop) above 0 V}
} -result {1 1 0}

test startup-no-ramp-voids {no su_tramp voids the run} -body {
    startup_voided [startup_run no_tramp {{let su_tramp = 1e-6} {}}] \
        {startup: no ramp time (su_tramp) above 0 s}
} -result {1 1 0}

# ---------------------------------------------------------------------------------------------
# The bench itself, benches/bmr/startup.sp, on tests/cases/startup_supply_standin.sp: trimmed at
# 1.8 V to code 78 (804.6875 mV), then ramped to the corner's supply. At 1.6 V the stand-in reads
# 794.6875 mV, outside 1 % of the 1.8 V figure, so a band centred on it would never be entered.

proc startup_supply_run {tag vdd} {
    set text [standin_text startup_supply_standin [list ".param vdd=1.8" ".param vdd=$vdd"]]
    set lines [string map [list ".end\n" ""] [bench_after_dut startup.sp]]
    lassign [deck_run startup_bench $tag [string map [list "STARTUP_BENCH\n" $lines] $text]] status out
    set figures [list $status]
    if {![regexp -line {^trim_search: code (\d+),} $out -> code]} { set code - }
    lappend figures $code
    foreach name {t_settle_us i_end_ua} {
        if {[regexp -line "^$name = (\\S+)\$" $out -> v]} {
            lappend figures [format %.3f $v]
        } else {
            lappend figures -
        }
    }
    return $figures
}

test startup-bench-at-1v8 {at 1.8 V: code 78, in the band within the ramp, 18 uA} -body {
    startup_supply_run supply_1v8 1.8
} -result {0 78 0.000 18.000}

test startup-bench-at-1v6 {at 1.6 V: trimmed at 1.8 V, the band centred on the op at 1.6 V} -body {
    startup_supply_run supply_1v6 1.6
} -result {0 78 0.000 16.000}

test startup-bench-at-2v0 {at 2.0 V: trimmed at 1.8 V, the band centred on the op at 2.0 V} -body {
    startup_supply_run supply_2v0 2.0
} -result {0 78 0.000 20.000}
