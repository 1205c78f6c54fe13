# The trim bench, benches/bmr/trim.sp, on the stand-ins of tests/trim_search.test
# Sourced by tests/all.tcl inside Magic, with its helpers read_file, standin_text and root.

# The bench on a stand-in. Returns {exit-status output}.
proc trim_bench_run {tag name {edits {}}} {
    deck_run trim_bench $tag [standin_bench $name $edits trim.sp]
}

# The kept code, vref_err_mv and step_mv of a run (each "-" where the run printed none), to 4
# decimals in mV.
proc trim_bench_figures {run} {
    set out [lindex $run 1]
    set code -
    set error -
    set step -
    regexp -line {^trim: code (\d+) nearest the target} $out -> code
    if {[regexp -line {^vref_err_mv = (\S+)$} $out -> e]} { set error [format %.4f $e] }
    if {[regexp -line {^step_mv = (\S+)$} $out -> s]} { set step [format %.4f $s] }
    list [lindex $run 0] $code $error $step
}

# Nearest code, above and below the target

test trim-bench-rise {rising stand-in: code 78, 1.1875 mV above the target, steps of 2^-8 V} -body {
    trim_bench_figures [trim_bench_run rise trim_standin_rise]
} -result {0 78 1.1875 3.9062}

test trim-bench-fall {falling stand-in: code 39, 0.34375 mV under the target} -body {
    trim_bench_figures [trim_bench_run fall trim_standin_fall]
} -result {0 39 -0.3438 3.9062}

test trim-bench-tie-keeps-lower {bit 0 weighing nothing, codes 76 and 77 equally near the target: 76 is kept, steps of 0 and 2 LSB} -body {
    trim_bench_figures [trim_bench_run tie trim_standin_rise {"1*v(trim0)" "0*v(trim0)" "VTGT vtgt 0 0.8035" "VTGT vtgt 0 0.798"}]
} -result {0 76 -1.1250 7.8125}

# Largest step, late and early: MSB weight 70 steps 7 LSB from 63 to 64; with bit 0 weighing 9
# as well, the step from 0 to 1 (9 LSB) is the largest and 63 to 64 steps back by 1 LSB.

test trim-bench-step-late {the largest step at the MSB carry, every other step one LSB} -body {
    lindex [trim_bench_figures [trim_bench_run step_late trim_standin_rise {"64*v(trim6)" "70*v(trim6)"}]] 3
} -result 27.3438

test trim-bench-step-early {the largest step from code 0 to 1, larger ones before smaller} -body {
    lindex [trim_bench_figures [trim_bench_run step_early trim_standin_rise \
        {"64*v(trim6)" "70*v(trim6)" "1*v(trim0)" "9*v(trim0)"}]] 3
} -result 35.1562

# A core that holds no current: eight ops in a row under 1 uA end the sweep with a line, the error
# from the codes read and no step. The load draws nothing at codes 0 to 7 (just past) or 0 to 6
# (just inside), and 10 uA from then on.

test trim-bench-stuck-eight {under 1 uA at codes 0 to 7: stops at code 7, no step} -body {
    set run [trim_bench_run stuck_eight trim_standin_rise [list "Rload vdd 0 100k" \
        "Bload vdd 0 I = 10u*(v(trim3) + v(trim4) + v(trim5) + v(trim6))/v(vdd)"]]
    list [trim_bench_figures $run] \
        [regexp -line {^trim: under 1 uA at eight codes in a row, to code 7;} [lindex $run 1]]
} -result {{0 7 -276.1560 -} 1}

test trim-bench-stuck-seven {under 1 uA at codes 0 to 6 only: every code read} -body {
    set run [trim_bench_run stuck_seven trim_standin_rise [list "Rload vdd 0 100k" \
        "Bload vdd 0 I = 10u*(v(trim0)*v(trim1)*v(trim2)/v(vdd)^2 + v(trim3) + v(trim4) + v(trim5) + v(trim6))/v(vdd)"]]
    list [trim_bench_figures $run] [regexp -line {^trim: under 1 uA} [lindex $run 1]]
} -result {{0 78 1.1875 3.9062} 0}

test trim-bench-no-load {no current at any code: stops at code 7} -body {
    trim_bench_figures [trim_bench_run no_load trim_standin_rise {"Rload vdd 0 100k" "* no load"}]
} -result {0 7 -276.1560 -}

# Missing input

test trim-bench-bits-unset {trim_bits not set: an ngspice error and no figure} -body {
    set run [trim_bench_run bits_unset trim_standin_rise {"set trim_bits = 7" "* no trim_bits"}]
    list [regexp -nocase -line {^\s*error} [lindex $run 1]] [lrange [trim_bench_figures $run] 2 3]
} -result {1 {- -}}

test trim-bench-node-off-band {a node of bmr_nets at -0.1 V voids the run at code 0} -body {
    set run [trim_bench_run node trim_standin_probe {"Vprobe probe 0 0" "Vprobe probe 0 -0.1"}]
    list [lindex $run 0] [regexp -line {^op_check: probe at -0.1 V, .* at code 0$} [lindex $run 1]] \
        [lrange [trim_bench_figures $run] 2 3]
} -result {1 1 {- -}}
