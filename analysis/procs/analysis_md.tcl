# The generated part of docs/analysis.md, from SIZES and the ROWS of corner_table
proc analysis::analysis_md {sizes rows} {
    set K [dict get $sizes K]
    set ladder [ladder $sizes]
    set last [expr {[dict get $ladder codes] - 1}]
    set lsb [dict get $ladder lsb_units]
    set fixed [dict get $ladder fixed_lsb]
    set md "Made by `make analysis` (tclsh analysis/bmr.tcl) from design/bmr/sizes.tcl and\
        analysis/kit_params.txt (made by `make kit_params`: tclsh analysis/kit_params.tcl, one\
        ngspice run a corner). Predictions by equations (4) to (11), never pass marks.\n\n"
    append md "Sizes: K = [format %g $K]; M1 nfet_01v8 W = [format %g [dict get $sizes m1_w]] um,\
        L = [format %g [dict get $sizes m1_l]] um, [dict get $sizes m1_fingers] fingers; ladder unit\
        res_xhigh_po W = [format %g [dict get $sizes r_w]] um, L = [format %g [dict get $sizes r_l]]\
        um ([format %.2f [expr {[dict get $sizes r_l] / [dict get $sizes r_w]}]] squares of body as\
        the model takes it); a fixed part of [dict get $ladder series] unit in series with\
        [dict get $ladder parallel] in parallel ([format %g $fixed] LSB) and\
        [dict get $ladder bits] branches of [lindex [dict get $ladder branches] end] to $lsb\
        units, codes 0 to $last. R = $lsb units / ([format %g $fixed] + code).\n\n"
    append md "Loop gain by equation (11): [format %.3f [loop_gain $K]].\n\n"
    append md "### Untrimmed (middle code [expr {[dict get $ladder codes] / 2}]) and the kit's figures\n\n"
    append md "| corner | VTHN (V) | beta1 (uA/V^2) | eta | unit (kOhm) | dVTHN/dT (mV/K) |\
        beta1 slope (%/K) | unit slope (ppm/K) | R mid (kOhm) | I mid (uA) | Vref mid (mV) |\
        R zero-TC (kOhm) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {c r} $rows {
        append md [format "| %s | %.4f | %.2f | %.4f | %.2f | %.3f | %.3f | %.0f | %.2f | %.3f | %.1f | %.2f |\n" \
            $c [dict get $r vthn] [expr {[dict get $r beta1] * 1e6}] [dict get $r eta] \
            [expr {[dict get $r r_unit] / 1e3}] [expr {[dict get $r dvth_dt] * 1e3}] \
            [expr {[dict get $r alpha_beta] * 100}] [expr {[dict get $r alpha_r] * 1e6}] \
            [expr {[dict get $r r_mid] / 1e3}] [expr {[dict get $r i_mid] * 1e6}] \
            [expr {[dict get $r vref_mid] * 1e3}] [expr {[dict get $r r_zero_tc] / 1e3}]]
    }
    append md "\n### Trimmed to vtarget (the code closest to it)\n\n"
    append md "| corner | R for vtarget, paper / with eta (kOhm) | exact code | code | Vref error (mV) |\
        I (uA) | I total (uA) | LSB there (mV) | steps over every code, least to largest (mV) |\
        TC (ppm/C) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {c r} $rows {
        append md [format "| %s | %.2f / %.2f | %.1f | %d | %+.2f | %.3f | %.2f | %.2f | %.2f to %.2f | %.0f |\n" \
            $c [expr {[dict get $r r_trim_paper] / 1e3}] [expr {[dict get $r r_trim] / 1e3}] \
            [dict get $r code_exact] [dict get $r code] [dict get $r err_mv] \
            [expr {[dict get $r i] * 1e6}] [expr {[dict get $r itotal] * 1e6}] \
            [dict get $r lsb_mv] [dict get $r step_least_mv] [dict get $r step_mv] \
            [dict get $r tc_ppm]]
    }

    # Summary
    set out {}
    dict for {c r} $rows { if {![dict get $r in_range]} { lappend out $c } }
    set codes [lsort -integer [lmap {c r} $rows {dict get $r code}]]
    set inside [expr {[dict size $rows] - [llength $out]}]
    append md "\nSummary:\n\n"
    append md "- vtarget inside the ladder's range at $inside of [dict size $rows] corners"
    if {[llength $out]} { append md ", outside at [join $out {, }]" }
    append md ".\n- trimmed codes [lindex $codes 0] to [lindex $codes end] of 0 to $last.\n"
    foreach {key sense what scale unit fmt} {
        itotal greatest "most total current" 1e6 uA %.2f
        itotal least "least total current" 1e6 uA %.2f
        step_mv greatest "largest step over every code" 1 mV %.2f
        step_mv least "least of the corners' largest steps" 1 mV %.2f
        lsb_mv greatest "largest LSB at the trimmed code" 1 mV %.2f
        tc_ppm greatest "most positive TC" 1 ppm/C %.0f
        tc_ppm least "most negative TC" 1 ppm/C %.0f
    } {
        lassign [extreme $rows $key $sense] c v
        append md "- $what: [format $fmt [expr {$v * $scale}]] $unit at $c.\n"
    }
    return $md
}
