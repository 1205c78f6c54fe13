# The trim search, benches/bmr/trim_search.inc (design review R18), on stand-in decks

# Runs the stand-in NAME with EDITS (standin_run, tests/all.tcl) in build/tests/trim_search/TAG,
# TRIM_SEARCH replaced with the path of the search. Returns {exit-status output deck-text}.
proc trim_run {tag name {edits {}}} {
    standin_run trim_search $tag $name {TRIM_SEARCH benches/bmr/trim_search.inc} $edits
}

# The stand-in's model from its deck text: a dict of base, lsb, weights (bit 0 first) and target,
# where Vref(code) = base + lsb x (the sum of the weights of the code's high bits), read from
# `Bout vref 0 V = BASE + LSB*(W0*v(trim0)/v(vdd) + ...)` and `VTGT vtgt 0 TARGET`.
proc trim_model {text} {
    regsub -all {\n\+} $text " " text
    if {![regexp -line {^Bout vref 0 V = (\S+) \+ (\S+)\*\((.*)\)\s*$} $text -> base lsb terms]} {
        error "no Bout line of the form BASE + LSB*(...)"
    }
    set weights {}
    foreach {all w k} [regexp -all -inline {([-+]?[\d.]+)\*v\(trim(\d+)\)} $terms] {
        if {$k != [llength $weights]} { error "trim$k out of order in: $terms" }
        lappend weights $w
    }
    if {![regexp -line {^VTGT vtgt 0 (\S+)\s*$} $text -> target]} { error "no VTGT line" }
    return [dict create base $base lsb $lsb weights $weights target $target]
}

proc trim_vref {model code} {
    set sum 0.0
    set k 0
    foreach w [dict get $model weights] {
        if {($code >> $k) & 1} { set sum [expr {$sum + $w}] }
        incr k
    }
    return [expr {[dict get $model base] + [dict get $model lsb] * $sum}]
}

# The code of least |Vref - target| over every code; a tie keeps the lower code.
proc trim_nearest {model} {
    set t [dict get $model target]
    set best 0
    set err [expr {abs([trim_vref $model 0] - $t)}]
    for {set c 1} {$c < (1 << [llength [dict get $model weights]])} {incr c} {
        set e [expr {abs([trim_vref $model $c] - $t)}]
        if {$e < $err} { set best $c; set err $e }
    }
    return $best
}

# The code that a plain successive approximation keeps: each bit from the MSB stays high unless
# Vref then passes the target in the sense of the end codes.
proc trim_sar {model} {
    set n [llength [dict get $model weights]]
    set t [dict get $model target]
    set sense [expr {[trim_vref $model [expr {(1 << $n) - 1}]] > [trim_vref $model 0] ? 1 : -1}]
    set c 0
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set try [expr {$c | (1 << $k)}]
        if {$sense * ([trim_vref $model $try] - $t) <= 0} { set c $try }
    }
    return $c
}

# What is wrong with RUN, which must end normally having kept code WANT: its exit status, its
# `code = ` line, and the Vref of its trim_search line and of the deck's own op after the search
# (each printed to 6 digits) and the error in mV, against the model.
proc trim_kept_wrong {run want} {
    lassign $run status out text
    set m [trim_model $text]
    set bad {}
    if {$status != 0} { lappend bad "exit $status" }
    if {![regexp -line {^code = (\S+)$} $out -> code]} {
        return [lappend bad "no code line in:\n$out"]
    }
    if {$code != $want} { lappend bad "code $code, not $want" }
    set v [trim_vref $m $want]
    if {![regexp -line {^trim_search: code (\S+), vref (\S+), error (\S+) mV$} $out -> c vs e]} {
        return [lappend bad "no trim_search result line"]
    }
    if {$c != $code} { lappend bad "trim_search line gives code $c, code line $code" }
    if {abs($vs - $v) > 2e-6} { lappend bad "trim_search line: vref $vs, not $v" }
    set want_e [expr {($v - [dict get $m target]) * 1000}]
    if {abs($e - $want_e) > 1e-3} { lappend bad "trim_search line: error $e mV, not $want_e" }
    if {![regexp -line {^vref_after = (\S+)$} $out -> va] || abs($va - $v) > 2e-6} {
        lappend bad "the deck's own op after the search does not read vref $v"
    }
    return $bad
}

# The `outside the range` lines of a run's output that name CODE.
proc trim_outside_lines {run code} {
    regexp -all -line -inline "^trim_search: target \\S+ V outside the range \\S+ \\.\\. \\S+; code $code at the end\$" [lindex $run 1]
}

# A run that must be voided: {exit-status 1-if-a-line-matches-GLOB 1-if-a-code-line}.
proc trim_voided {run glob} {
    lassign $run status out
    set matched 0
    foreach line [split $out \n] {
        if {[string match $glob $line]} { set matched 1 }
    }
    list $status $matched [regexp -line {^code = } $out]
}

# ---------------------------------------------------------------------------------------------
# The nearest code, where a plain successive approximation keeps another. Each test gives what
# is wrong (nothing) and how far the nearest code lies from the plain one.

test trim-search-rise-nearer-upper {rising Vref, target nearer c+1 than c: keeps c+1} -body {
    set run [trim_run rise trim_standin_rise]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [expr {[trim_nearest $m] - [trim_sar $m]}]
} -result {{} 1}

test trim-search-rise-nearer-lower {rising Vref, target nearer c than c+1: keeps c} -body {
    set run [trim_run rise_lower trim_standin_rise {"VTGT vtgt 0 0.8035" "VTGT vtgt 0 0.8020"}]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [expr {[trim_nearest $m] - [trim_sar $m]}]
} -result {{} 0}

test trim-search-fall-nearer-upper {falling Vref (negative weights), target nearer c+1: keeps c+1} -body {
    set run [trim_run fall trim_standin_fall]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [expr {[trim_nearest $m] - [trim_sar $m]}]
} -result {{} 1}

# The carry stand-in: bit 3 weighs 5.5 codes, not 8, so Vref falls back 1.5 codes at every carry
# into bit 3 (0111 to 1000). At 37.888 codes the plain successive approximation keeps 40 (37.5
# codes) where 38 is nearest.
test trim-search-carry-nearest {a carry step falling back: the nearest is kept, 2 codes from the plain search's} -body {
    set run [trim_run carry trim_standin_carry]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [expr {[trim_nearest $m] - [trim_sar $m]}]
} -result {{} -2}

# At 101.965 codes the interpolation ends with 104 (101.5 codes) and 105 (102.5) either side of
# the target. A window of one code a side (103 to 105) would keep 104; the step back from 103 to
# 104 widens it, and the nearest, 102 (102 codes), is kept.
test trim-search-carry-widens {a backward step inside the window widens it to the nearest, 2 codes off} -body {
    set run [trim_run carry_window trim_standin_carry {"VTGT vtgt 0 0.648" "VTGT vtgt 0 0.8983"}]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [trim_nearest $m]
} -result {{} 102}

# Bit 0 weighs nothing, so codes 76 and 77 read the same Vref, 0.288 codes under the target:
# equally near, the lower is kept (the plain search keeps 77).
test trim-search-tie-keeps-lower {two codes equally near the target: the lower is kept} -body {
    set run [trim_run tie trim_standin_rise {"1*v(trim0)" "0*v(trim0)" "VTGT vtgt 0 0.8035" "VTGT vtgt 0 0.798"}]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [trim_nearest $m] [trim_sar $m]
} -result {{} 76 77}

test trim-search-bits1 {one trim bit (the least allowed): keeps the nearer of codes 0 and 1} -body {
    set run [trim_run bits1 trim_standin_bits1]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [expr {[trim_nearest $m] - [trim_sar $m]}]
} -result {{} 1}

test trim-search-bits10 {ten trim bits (the most allowed): keeps the nearest of 1024 codes} -body {
    set run [trim_run bits10 trim_standin_bits10]
    set m [trim_model [lindex $run 2]]
    list [trim_kept_wrong $run [trim_nearest $m]] [expr {[trim_nearest $m] - [trim_sar $m]}]
} -result {{} 1}

# ---------------------------------------------------------------------------------------------
# A target outside the range of the end codes: the nearer end, with its line. The rising
# stand-in reads 0.5 V at code 0 and 0.99609375 V at code 127; each end is tried 0.1 mV past it
# and 0.1 mV inside it. Each test gives what is wrong and the number of `outside` lines.

foreach {trim_tag trim_target trim_end trim_lines} {
    above      0.9962 127 1
    top_inside 0.9960 127 0
    below      0.4999 0   1
    low_inside 0.5001 0   0
} {
    test trim-search-range-$trim_tag "rising Vref, target $trim_target V: keeps code $trim_end, $trim_lines outside line" -body {
        set run [trim_run range_$trim_tag trim_standin_rise [list "VTGT vtgt 0 0.8035" "VTGT vtgt 0 $trim_target"]]
        list [trim_kept_wrong $run $trim_end] [llength [trim_outside_lines $run $trim_end]]
    } -result [list {} $trim_lines]
}

test trim-search-fall-above-range {falling Vref, target above code 0's 0.9 V: keeps code 0} -body {
    set run [trim_run fall_above trim_standin_fall {"VTGT vtgt 0 0.7480" "VTGT vtgt 0 0.95"}]
    list [trim_kept_wrong $run 0] [llength [trim_outside_lines $run 0]]
} -result {{} 1}

# ---------------------------------------------------------------------------------------------
# The node check after every op: a node of bmr_nets past -50 mV or V(vdd) + 50 mV (1.85 V) voids
# the run, one just inside passes.

foreach {trim_tag trim_volts} {below_far -0.1 below -0.06 above 1.86} {
    test trim-search-node-$trim_tag "a node of bmr_nets at $trim_volts V voids the run with an op_check line" -body {
        trim_voided [trim_run node_$trim_tag trim_standin_probe [list "Vprobe probe 0 0" "Vprobe probe 0 $trim_volts"]] \
            "op_check: probe at *"
    } -result {1 1 0}
}

foreach {trim_tag trim_volts} {below_inside -0.04 above_inside 1.84} {
    test trim-search-node-$trim_tag "a node of bmr_nets at $trim_volts V passes" -body {
        set run [trim_run node_$trim_tag trim_standin_probe [list "Vprobe probe 0 0" "Vprobe probe 0 $trim_volts"]]
        trim_kept_wrong $run [trim_nearest [trim_model [lindex $run 2]]]
    } -result {}
}

# trim_standin_probe_late's target, 40.3 codes, makes the search run codes 0, 64, 40 and 41 and
# keep 40; code 39 is run by the window alone.
test trim-search-node-window-op {a node bad only at code 39, run by the window alone, voids the run there} -body {
    trim_voided [trim_run node_late trim_standin_probe_late] "op_check: probe at -0.1 V, * at code 39"
} -result {1 1 0}

test trim-search-node-missing {a name of bmr_nets that is no node voids the run} -body {
    trim_voided [trim_run net_missing trim_standin_rise \
        {"set bmr_nets = ( vdd vref )" "set bmr_nets = ( vdd vref nosuch )"}] "op_check: nosuch not found*"
} -result {1 1 0}

# Ops that stay under 1 uA after their retries: three in a row, and the ops after them are no
# longer tried again, so the run holds six analyses more than a loaded one (two retries each).
test trim-search-current-stuck-three {with no load only the first three ops are tried again} -body {
    set loaded [trim_run current_loaded trim_standin_rise]
    set run [trim_run current_stuck trim_standin_rise {"Rload vdd 0 100k" "* no load"}]
    list [trim_kept_wrong $run [trim_nearest [trim_model [lindex $run 2]]]] \
        [regexp -all {Starting source stepping} [lindex $run 1]] \
        [expr {[regexp -all {Doing analysis} [lindex $run 1]] - [regexp -all {Doing analysis} [lindex $loaded 1]]}]
} -result {{} 3 6}

# The start-up's x lies at VSS in every true operating point: a net of bmr_vss_nets more than
# 50 mV from VSS after every retry voids the run, one just inside passes.

foreach {trim_tag trim_volts} {vss_above 0.051 vss_below -0.051} {
    test trim-search-$trim_tag "a net of bmr_vss_nets at $trim_volts V voids the run" -body {
        trim_voided [trim_run $trim_tag trim_standin_probe [list "Vprobe probe 0 0" "Vprobe probe 0 $trim_volts" \
            "set bmr_vss_nets = ( )" "set bmr_vss_nets = ( probe )" \
            "set bmr_nets = ( vdd vref probe )" "set bmr_nets = ( vdd vref )"]] \
            "op_check: probe at $trim_volts V, more than 0.05 V from VSS, at code 0"
    } -result {1 1 0}
}

foreach {trim_tag trim_volts} {vss_above_inside 0.049 vss_below_inside -0.049} {
    test trim-search-$trim_tag "a net of bmr_vss_nets at $trim_volts V passes" -body {
        set run [trim_run $trim_tag trim_standin_probe [list "Vprobe probe 0 0" "Vprobe probe 0 $trim_volts" \
            "set bmr_vss_nets = ( )" "set bmr_vss_nets = ( probe )" \
            "set bmr_nets = ( vdd vref probe )" "set bmr_nets = ( vdd vref )"]]
        trim_kept_wrong $run [trim_nearest [trim_model [lindex $run 2]]]
    } -result {}
}

# In dc the filter carries no current, so VREF equals vg: the two nets of a pair of bmr_equal_nets
# more than 1 mV apart after every retry void the run, 0.9 mV apart passes.

foreach {trim_tag trim_offset trim_voids} {equal_above 0.0011 1 equal_below -0.0011 1 equal_above_inside 0.0009 0 equal_below_inside -0.0009 0} {
    test trim-search-$trim_tag "a pair of bmr_equal_nets $trim_offset V apart: voided $trim_voids" -body {
        set run [trim_run $trim_tag trim_standin_probe [list "Vprobe probe 0 0" "Bprobe probe 0 V = v(vref) + $trim_offset" \
            "set bmr_equal_nets = ( )" "set bmr_equal_nets = ( vref probe )"]]
        if {$trim_voids} {
            trim_voided $run "op_check: vref and probe * mV apart, where dc holds them equal, at code 0"
        } else {
            trim_kept_wrong $run [trim_nearest [trim_model [lindex $run 2]]]
        }
    } -result [expr {$trim_voids ? {1 1 0} : {}}]
}

test trim-search-equal-nets-unset {bmr_equal_nets not set voids the run} -body {
    trim_voided [trim_run equal_unset trim_standin_rise {"set bmr_equal_nets = ( )" "* no bmr_equal_nets"}] \
        "op_check: bmr_equal_nets is not set*"
} -result {1 1 0}

test trim-search-equal-nets-odd {bmr_equal_nets of three names voids the run} -body {
    trim_voided [trim_run equal_odd trim_standin_rise {"set bmr_equal_nets = ( )" "set bmr_equal_nets = ( vref vref vdd )"}] \
        "op_check: bmr_equal_nets holds an odd number of names"
} -result {1 1 0}

test trim-search-equal-net-missing {a name of bmr_equal_nets that is no node voids the run} -body {
    trim_voided [trim_run equal_missing trim_standin_rise \
        {"set bmr_equal_nets = ( )" "set bmr_equal_nets = ( vref nosuch )"}] "op_check: nosuch not found*"
} -result {1 1 0}

test trim-search-vss-nets-unset {bmr_vss_nets not set voids the run} -body {
    trim_voided [trim_run vss_unset trim_standin_rise {"set bmr_vss_nets = ( )" "* no bmr_vss_nets"}] \
        "op_check: bmr_vss_nets is not set*"
} -result {1 1 0}

test trim-search-vss-net-missing {a name of bmr_vss_nets that is no node voids the run} -body {
    trim_voided [trim_run vss_missing trim_standin_rise \
        {"set bmr_vss_nets = ( )" "set bmr_vss_nets = ( nosuch )"}] "op_check: nosuch not found*"
} -result {1 1 0}

# A supply current under 1 uA has the op tried again, down to source stepping; still so, it is the
# circuit's own state and is kept. The load sets the current just past and just inside 1 uA.
foreach {trim_tag trim_load trim_retried} {low_none "* no load" 1 low_past 1.81meg 1 low_inside 1.79meg 0} {
    test trim-search-current-$trim_tag "supply load \"$trim_load\": the right code kept, retried $trim_retried" -body {
        set edit [expr {[string match "\\**" $trim_load] ? $trim_load : "Rload vdd 0 $trim_load"}]
        set run [trim_run current_$trim_tag trim_standin_rise [list "Rload vdd 0 100k" $edit]]
        list [trim_kept_wrong $run [trim_nearest [trim_model [lindex $run 2]]]] \
            [regexp {Starting source stepping} [lindex $run 1]]
    } -result [list {} $trim_retried]
}

test trim-search-nets-empty {an empty bmr_nets voids the run} -body {
    trim_voided [trim_run nets_empty trim_standin_rise \
        {"set bmr_nets = ( vdd vref )" "set bmr_nets = ( )"}] "trim_search: bmr_nets is empty"
} -result {1 1 0}

test trim-search-nets-unset {bmr_nets not set voids the run} -body {
    trim_voided [trim_run nets_unset trim_standin_rise \
        {"set bmr_nets = ( vdd vref )" "* no bmr_nets"}] "trim_search: bmr_nets is not set*"
} -result {1 1 0}

# ---------------------------------------------------------------------------------------------
# Missing or garbled input voids the run: trim_bits, the sources, the target, a flat Vref.

test trim-search-bits-unset {trim_bits not set voids the run} -body {
    trim_voided [trim_run bits_unset trim_standin_rise {"set trim_bits = 7" "* no trim_bits"}] \
        "trim_search: trim_bits is not set*"
} -result {1 1 0}

foreach {trim_tag trim_value} {0 0 11 11 half 7.5 word seven list {( 7 8 )}} {
    test trim-search-bits-$trim_tag "trim_bits = $trim_value voids the run" -body {
        trim_voided [trim_run bits_$trim_tag trim_standin_rise [list "set trim_bits = 7" "set trim_bits = $trim_value"]] \
            "trim_search: trim_bits is * but must be a whole number from 1 to 10"
    } -result {1 1 0}
}

test trim-search-vdd-unset {trim_vdd not set voids the run} -body {
    trim_voided [trim_run vdd_unset trim_standin_rise {"set trim_vdd = 1.8" "* no trim_vdd"}] \
        "trim_search: trim_vdd is not set*"
} -result {1 1 0}

foreach {trim_tag trim_value} {0 0 over 5.01 word high list {( 1.8 2 )}} {
    test trim-search-vdd-$trim_tag "trim_vdd = $trim_value voids the run" -body {
        trim_voided [trim_run vdd_$trim_tag trim_standin_rise [list "set trim_vdd = 1.8" "set trim_vdd = $trim_value"]] \
            "trim_search: trim_vdd is * but must be a supply in volts*"
    } -result {1 1 0}
}

# The rising stand-in with Vref 50 mV a volt of supply, on a supply of 1.6 V: trimmed at 1.8 V
# to code 78 (804.6875 mV there), the last op at 1.6 V reads 794.6875 mV. Trimmed at 1.6 V the
# search would keep code 80.
test trim-search-trims-at-trim-vdd {on 1.6 V: code 78 kept at 1.8 V, Vref read at 1.6 V} -body {
    lassign [trim_run supply_1v6 trim_standin_rise {"Vdd vdd 0 1.8" "Vdd vdd 0 1.6"
        "Bout vref 0 V = 0.5 +" "Bout vref 0 V = 0.5 + 0.05*(v(vdd) - 1.8) +"}] status out
    if {![regexp -line {^vref_after = (\S+)$} $out -> vref]} { set vref - }
    list $status [regexp -inline -line {^code = .*$} $out] [expr {abs($vref - 0.7946875) < 1e-6}]
} -result {0 {{code = 78}} 1}

test trim-search-bits-source-missing {trim_bits = 8 with seven sources: no etrim7 voids the run} -body {
    trim_voided [trim_run bits_8 trim_standin_rise {"set trim_bits = 7" "set trim_bits = 8"}] \
        "trim_search: no source etrim7 *"
} -result {1 1 0}

# signoff voids a run on any ngspice error line, so a good run must print none.
test trim-search-no-error-line {a good run of the search prints no ngspice error} -body {
    lassign [trim_run clean trim_standin_rise] status out
    list $status [regexp -nocase -line {^\s*error} $out]
} -result {0 0}

test trim-search-no-target {a deck without VTGT voids the run} -body {
    trim_voided [trim_run no_vtgt trim_standin_rise {"VTGT vtgt 0 0.8035" "* no VTGT"}] \
        "trim_search: no node vtgt *"
} -result {1 1 0}

test trim-search-flat {Vref equal at code 0 and the middle code voids the run} -body {
    trim_voided [trim_run flat trim_standin_rise {"0.5 + 0.00390625*(" "0.5 + 0*("}] \
        "trim_search: vref is * at code 0 and at code 64*"
} -result {1 1 0}

# ---------------------------------------------------------------------------------------------
# The trim_mc bench's own lines (benches/bmr/trim_mc.sp after its include of the search), run on
# a stand-in in place of the stand-in's own tail: vref_err_mv is the kept code's Vref minus the
# target, in mV, of either sign.

proc trim_mc_tail {} {
    set text [read_file [file join $::root benches bmr trim_mc.sp]]
    set inc ".include \$ROOT/benches/bmr/trim_search.inc\n"
    set at [string first $inc $text]
    if {$at < 0} { error "trim_mc.sp does not include the search" }
    string range $text [expr {$at + [string length $inc]}] end
}

proc trim_mc_error {tag name} {
    set text [standin_text $name]
    set at [string first ".include TRIM_SEARCH\n" $text]
    if {$at < 0} { error "$name.sp does not include TRIM_SEARCH" }
    set dir [file join $::scratch trim_search $tag]
    file delete -force $dir
    set text "[string range $text 0 [expr {$at + 20}]][trim_mc_tail]"
    set inc [file join $::root benches bmr trim_search.inc]
    bricks::write_text [file join $dir run.sp] [string map [list TRIM_SEARCH $inc] $text]
    set here [pwd]
    cd $dir
    try { catch {exec ngspice -b run.sp 2>@1} out } finally { cd $here }
    if {![regexp -line {^vref_err_mv = (\S+)$} $out -> e]} { error "no vref_err_mv in:\n$out" }
    format %.4f $e
}

test trim-mc-error-above-target {rising stand-in, code 78 kept: Vref 0.8046875 V, 1.1875 mV above 0.8035 V} -body {
    trim_mc_error mc_rise trim_standin_rise
} -result 1.1875

test trim-mc-error-below-target {falling stand-in, code 39 kept: Vref 0.74765625 V, 0.34375 mV under 0.748 V} -body {
    trim_mc_error mc_fall trim_standin_fall
} -result -0.3438
