# The tc bench's temperature sweep, benches/bmr/tc_sweep.inc, on a stand-in deck

# tests/cases/tc_standin.sp: a behavioural Vref(T). The figure a run must print is worked out
# here from its curve by the box method over -40 to 125 C in steps of 5 C.
proc tc_run {tag {edits {}}} {
    standin_run tc_bench $tag tc_standin {TC_SWEEP benches/bmr/tc_sweep.inc} $edits
}

# tc_ppm by the box method for Vref(T) = the Tcl expression CURVE of $t, and V27 the trimmed Vref.
proc tc_expected {curve v27} {
    set max $v27
    set min $v27
    for {set t -40} {$t <= 125} {incr t 5} {
        set v [expr $curve]
        set max [expr {max($max, $v)}]
        set min [expr {min($min, $v)}]
    }
    expr {($max - $min) / ($v27 * 165.0) * 1e6}
}

# What is wrong with RUN, which must end normally printing tc_ppm WANT (to 1e-6 of it).
proc tc_wrong {run want} {
    lassign $run status out
    set bad {}
    if {$status != 0} { lappend bad "exit $status" }
    if {![regexp -line {^tc_ppm = (\S+)$} $out -> got]} {
        return [lappend bad "no tc_ppm line in:\n$out"]
    }
    if {abs($got - $want) > 1e-6 * abs($want)} { lappend bad "tc_ppm $got, not $want" }
    if {[regexp -nocase -line {^\s*error} $out]} { lappend bad "an error line in:\n$out" }
    return $bad
}

# A run that must be voided: {exit-status 1-if-a-line-matches-GLOB 1-if-a-tc_ppm-line}.
proc tc_voided {run glob} {
    lassign $run status out
    set matched 0
    foreach line [split $out \n] {
        if {[string match $glob $line]} { set matched 1 }
    }
    list $status $matched [regexp -line {^tc_ppm = } $out]
}

set tc_rise  {Bout vref 0 V = 0.75 + 1e-4*(temper-27)}
set tc_fall  {Bout vref 0 V = 0.75 - 2e-4*(temper-27)}
set tc_top   {Bout vref 0 V = 0.75 - 1e-6*(temper-27)*(temper-27)}

test tc-top-at-27-counts-trimmed-point {a parabola topped at 27 C: the trimmed Vref is the greatest point} -body {
    set want [tc_expected {0.75 - 1e-6*($t-27)*($t-27)} 0.75]
    # Without the 27 C point the greatest would be 25 C's, and the figure 0.032 ppm/C lower.
    list [tc_wrong [tc_run top] $want] [format %.3f $want]
} -result {{} 77.608}

test tc-rise-greatest-at-125 {Vref rising 0.1 mV/C: greatest at 125 C, least at -40 C} -body {
    set want [tc_expected {0.75 + 1e-4*($t-27)} 0.75]
    list [tc_wrong [tc_run rise [list $tc_top $tc_rise]] $want] [format %.3f $want]
} -result {{} 133.333}

test tc-fall-greatest-at-m40 {Vref falling 0.2 mV/C: greatest at -40 C, least at 125 C} -body {
    set want [tc_expected {0.75 - 2e-4*($t-27)} 0.75]
    list [tc_wrong [tc_run fall [list $tc_top $tc_fall]] $want] [format %.3f $want]
} -result {{} 266.667}

test tc-node-just-inside-top-passes {x at V(vdd) + 49.9 mV from 105 C on: no void} -body {
    set want [tc_expected {0.75 - 1e-6*($t-27)*($t-27)} 0.75]
    tc_wrong [tc_run inside_top {{Bx x 0 V = 0.5} {Bx x 0 V = temper > 100 ? 1.8499 : 0.5}}] $want
} -result {}

test tc-node-just-past-top-voids {x at V(vdd) + 50.1 mV from 105 C on voids the run} -body {
    tc_voided [tc_run past_top {{Bx x 0 V = 0.5} {Bx x 0 V = temper > 100 ? 1.8501 : 0.5}}] \
        {op_check: x at 1.8501* V, outside *, at 105 degrees}
} -result {1 1 0}

test tc-node-just-inside-bottom-passes {x at -49.9 mV below -20 C: no void} -body {
    set want [tc_expected {0.75 - 1e-6*($t-27)*($t-27)} 0.75]
    tc_wrong [tc_run inside_bottom {{Bx x 0 V = 0.5} {Bx x 0 V = temper < -20 ? -0.0499 : 0.5}}] $want
} -result {}

test tc-node-just-past-bottom-voids {x at -50.1 mV below -20 C voids the run, at -40 C first} -body {
    tc_voided [tc_run past_bottom {{Bx x 0 V = 0.5} {Bx x 0 V = temper < -20 ? -0.0501 : 0.5}}] \
        {op_check: x at -0.0501* V, outside *, at -40 degrees}
} -result {1 1 0}

test tc-node-missing-voids {bmr_nets naming a node that the deck lacks voids the run} -body {
    tc_voided [tc_run missing_net {{( vdd vref x )} {( vdd vref x nosuch )}}] \
        {op_check: nosuch not found at -40 degrees}
} -result {1 1 0}

test tc-no-trimmed-vref-voids {no trim_vref from a search voids the run} -body {
    tc_voided [tc_run no_trim {{let trim_vref = 0.75} {}}] \
        {tc: no trimmed Vref (trim_vref) in the const plot}
} -result {1 1 0}

test tc-garbled-vref-voids {a Vref that ngspice cannot read (no node vref) voids the run} -body {
    tc_voided [tc_run no_vref {{Bout vref 0} {Bout vout 0} {( vdd vref x )} {( vdd x )}}] \
        {tc: vref not found after the op at -40 C}
} -result {1 1 0}
