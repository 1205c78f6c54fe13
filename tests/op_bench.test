# The op bench, benches/bmr/op.sp, on the rising stand-in of tests/trim_search.test

# The bench's own lines after its include of dut.inc, on the stand-in with Vref moving 50 mV a
# volt of supply, at a supply of VDD. Returns {exit-status output}.
proc op_bench_run {tag vdd {edits {}}} {
    set edits [list "Vdd vdd 0 1.8" "Vdd vdd 0 {vdd}\n.param vdd=$vdd" \
        "Bout vref 0 V = 0.5 +" "Bout vref 0 V = 0.5 + 0.05*(v(vdd) - 1.8) +" {*}$edits]
    deck_run op_bench $tag [standin_bench trim_standin_rise $edits op.sp]
}

# Exit status, kept code, vref_trimmed_mv, itotal_ua and vref_mid_mv, "-" where none printed
proc op_bench_figures {run} {
    set out [lindex $run 1]
    set figures [list [lindex $run 0]]
    if {![regexp -line {^trim_search: code (\d+),} $out -> code]} { set code - }
    lappend figures $code
    foreach name {vref_trimmed_mv itotal_ua vref_mid_mv} {
        if {[regexp -line "^$name = (\\S+)\$" $out -> v]} {
            lappend figures [format %.4f $v]
        } else {
            lappend figures -
        }
    }
    return $figures
}

# Trimmed at 1.8 V, code 78 lies 1.1875 mV over the target of 803.5 mV. Trimmed at 1.6 V it
# would be code 80, at 802.5 mV; at 2.0 V code 75, at 802.96875 mV.

test op-bench-at-1v8 {at 1.8 V: code 78, Vref 804.6875 mV, 18 uA, 750 mV at code 64} -body {
    op_bench_figures [op_bench_run v1p8 1.8]
} -result {0 78 804.6875 18.0000 750.0000}

test op-bench-at-1v6 {at 1.6 V: trimmed at 1.8 V to code 78, then Vref 10 mV lower} -body {
    op_bench_figures [op_bench_run v1p6 1.6]
} -result {0 78 794.6875 16.0000 740.0000}

test op-bench-at-2v0 {at 2.0 V: trimmed at 1.8 V to code 78, then Vref 10 mV higher} -body {
    op_bench_figures [op_bench_run v2p0 2.0]
} -result {0 78 814.6875 20.0000 760.0000}

test op-bench-off-band-at-supply-voids {a node off its band only at 1.6 V voids the run at the kept code} -body {
    set run [op_bench_run off_band 1.6 {"Rload vdd 0 100k" "Rload vdd 0 100k\nBprobe probe 0 V = v(vdd) < 1.7 ? -0.1 : 0.5"
        "set bmr_nets = ( vdd vref )" "set bmr_nets = ( vdd vref probe )"}]
    list [lindex $run 0] [regexp -line {^op_check: probe at -0.1 V, .* at code 78$} [lindex $run 1]] \
        [lrange [op_bench_figures $run] 2 end]
} -result {1 1 {- - -}}
