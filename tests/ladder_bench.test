# The ladder bench benches/prims/ladder.sp and its generator ladder_schematic.tcl, on stand-ins
source [file join $::root analysis analysis.tcl]

set ladder_gen [file join $root benches prims ladder_schematic.tcl]
set ladder_inc [file join $root benches prims ladder_schematic.inc]
set ladder_dir [file join $scratch ladderbench]

# The bench at tt, 27 C, 1.8 V in build/tests/ladderbench/TAG, CELL (the text of a stand-in
# ladder_w0p35_l9p85_bits7) after the title, each pair of EDITS applied to the deck.
proc ladder_run {tag cell {edits {}}} {
    set deck [string map [list {{vdd}} 1.8] [read_file [file join $::root benches prims ladder.sp]]]
    foreach {old new} $edits {
        if {[string first $old $deck] < 0} { error "ladder.sp holds no \"$old\"" }
        set deck [string map [list $old $new] $deck]
    }
    set title [string first \n $deck]
    set dir [file join $::ladder_dir $tag]
    bricks::write_text [file join $dir run.sp] [string cat [string range $deck 0 $title] \
        [kit_tt] \
        $cell [string range $deck [expr {$title + 1}] end]]
    bg_start ladder_$tag $dir [list ngspice -b run.sp]
}

proc ladder_case {name} { read_file [file join $::cases $name.sp] }

# The committed copy of the schematic's ladder as the test cell, each pair of EDITS applied
proc ladder_planted {edits} {
    set text [read_file $::ladder_inc]
    set from [string first ".subckt bmr_ladder_schematic " $text]
    set to [string first ".ends bmr_ladder_schematic" $text]
    if {$from < 0 || $to < 0} { error "ladder_schematic.inc holds no bmr_ladder_schematic" }
    set cell [string map {bmr_ladder_schematic ladder_w0p35_l9p85_bits7} \
        [string range $text $from [expr {$to + [string length ".ends bmr_ladder_schematic"]}]]]
    foreach {old new} $edits {
        if {[string first $old $cell] < 0} { error "the ladder holds no \"$old\"" }
        set cell [string map [list $old $new] $cell]
    }
    return "$cell\n"
}

# Exit code, then each NAME = VALUE printed after `instance ladder_w0p35_l9p85_bits7`
proc ladder_figures {tag} {
    lassign [bg_wait ladder_$tag] rc out
    set figures [dict create]
    set on 0
    foreach line [split $out \n] {
        if {[regexp {^instance (\S+)\s*$} $line -> name]} {
            set on [expr {$name eq "ladder_w0p35_l9p85_bits7"}]
            continue
        }
        if {$on && [regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    list $rc $figures
}

# r_err_pct of a run, "-" where none was printed, 1 where the run failed
proc ladder_error {tag} {
    lassign [ladder_figures $tag] rc figures
    list $rc [expr {[dict exists $figures r_err_pct] ? [dict get $figures r_err_pct] : "-"}]
}

# Every run, started now
foreach {tag body} {
    clean      {ladder_run clean [ladder_case ladder_standin_schematic]}
    fixed      {ladder_run fixed [ladder_planted {"XRF5 f VSS VSS bmr_unit" "XRF5 f VSS VSS bmr_chain2"}]}
    branch6    {ladder_run branch6 [ladder_planted {"XR6 NS b6 VSS bmr_unit" "XR6 NS b6 VSS bmr_chain2"}]}
    reversed   {ladder_run reversed [ladder_case ladder_standin_reversed]}
    open6      {ladder_run open6 [ladder_planted {"XS6 b6 TRIM6" "XS6 open6 TRIM6"}]}
    no_trim6   {ladder_run no_trim6 [ladder_case ladder_standin_no_trim6]}
    ns_open    {ladder_run ns_open [ladder_case ladder_standin_ns_open]}
    no_source  {ladder_run no_source [ladder_case ladder_standin_schematic] {"Vdut ns_dut" "Vheld ns_dut"}}
    no_cell    {ladder_run no_cell ""}
    own_unit   {ladder_run own_unit [ladder_case ladder_standin_own_unit]}
} {
    if {[catch $body err]} { set bg_failed(ladder_$tag) $err }
}

# ---------------------------------------------------------------------------------------------
# The generator

# Runs it on SCHEMATIC into build/tests/ladderbench/gen_TAG; returns {exit-code output-exists}.
proc ladder_generate {tag schematic} {
    set out [file join $::ladder_dir gen_$tag ladder_schematic.inc]
    file delete -force $out
    file mkdir [file dirname $out]
    set rc [catch {exec tclsh $::ladder_gen $schematic $out 2>@1} msg]
    set ::ladder_message($tag) $msg
    list $rc [file exists $out]
}

# bmr.spice with OLD replaced by NEW once, in build/tests/ladderbench/gen_TAG
proc ladder_schematic_variant {tag old new} {
    set text [read_file [file join $::root design bmr bmr.spice]]
    if {[string first $old $text] < 0} { error "bmr.spice holds no \"$old\"" }
    set at [string first $old $text]
    set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    set path [file join $::ladder_dir gen_$tag bmr.spice]
    bricks::write_text $path $text
    return $path
}

test ladder-generator-current {ladder_schematic.inc is what the generator writes from bmr.spice now} -body {
    lassign [ladder_generate now [file join $root design bmr bmr.spice]] rc exists
    if {$rc || !$exists} { error "the generator failed: $ladder_message(now)" }
    string equal [read_file [file join $ladder_dir gen_now ladder_schematic.inc]] [read_file $ladder_inc]
} -result 1

test ladder-generator-header {the include names its generator and the schematic it read} -body {
    lindex [split [read_file $ladder_inc] \n] 0
} -result {* Generated by benches/prims/ladder_schematic.tcl from design/bmr/bmr.spice; do not edit.}

test ladder-generator-lines-copied {every line of the copy, NS read as ns, is a line of bmr.spice} -body {
    set source [split [read_file [file join $root design bmr bmr.spice]] \n]
    set bad {}
    set count 0
    foreach line [split [read_file $ladder_inc] \n] {
        if {![string match X* $line]} continue
        incr count
        set line [regsub -all {(^| )NS( |$)} $line {\1ns\2}]
        if {$line ni $source} { lappend bad $line }
    }
    list $count $bad
} -result {34 {}}

test ladder-generator-ports {bmr_ladder_schematic's ports are NS VSS TRIM0 to TRIM6} -body {
    regexp -inline -line {^\.subckt bmr_ladder_schematic .*$} [read_file $ladder_inc]
} -result {{.subckt bmr_ladder_schematic NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6}}

test ladder-generator-line-missing {a schematic without XS3 fails, names it and writes nothing} -body {
    set path [ladder_schematic_variant xs3_gone "XS3 b3 TRIM3 VSS VSS bmr_switch\n" ""]
    list {*}[ladder_generate xs3_gone $path] [string match *XS3* $ladder_message(xs3_gone)]
} -result {1 0 1}

test ladder-generator-fixed-missing {a schematic without XRF5 fails and writes nothing} -body {
    set path [ladder_schematic_variant xrf5_gone "XRF5 f VSS VSS bmr_unit\n" ""]
    list {*}[ladder_generate xrf5_gone $path] [string match *XRF5* $ladder_message(xrf5_gone)]
} -result {1 0 1}

test ladder-generator-line-unknown {an eighth branch XR7 fails, names it and writes nothing} -body {
    set path [ladder_schematic_variant xr7 "XS0 b0 TRIM0 VSS VSS bmr_switch\n" \
        "XS0 b0 TRIM0 VSS VSS bmr_switch\nXR7 ns b7 VSS bmr_chain2\n"]
    list {*}[ladder_generate xr7 $path] [string match *XR7* $ladder_message(xr7)]
} -result {1 0 1}

test ladder-generator-fixed-unknown {a sixth fixed unit XRF6 fails and writes nothing} -body {
    set path [ladder_schematic_variant xrf6 "XRF5 f VSS VSS bmr_unit\n" \
        "XRF5 f VSS VSS bmr_unit\nXRF6 f VSS VSS bmr_unit\n"]
    list {*}[ladder_generate xrf6 $path] [string match *XRF6* $ladder_message(xrf6)]
} -result {1 0 1}

test ladder-generator-line-twice {XS3 given twice fails and writes nothing} -body {
    set path [ladder_schematic_variant xs3_twice "XS3 b3 TRIM3 VSS VSS bmr_switch\n" \
        "XS3 b3 TRIM3 VSS VSS bmr_switch\nXS3 b3 TRIM3 VSS VSS bmr_switch\n"]
    list {*}[ladder_generate xs3_twice $path] [string match *twice* $ladder_message(xs3_twice)]
} -result {1 0 1}

test ladder-generator-inner-net-touched {a device outside the ladder on its joint b3 fails and writes nothing} -body {
    set path [ladder_schematic_variant on_b3 "XS3 b3 TRIM3 VSS VSS bmr_switch\n" \
        "XS3 b3 TRIM3 VSS VSS bmr_switch\nXC3 b3 VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1\n"]
    list {*}[ladder_generate on_b3 $path] [string match {*XC3*b3*} $ladder_message(on_b3)]
} -result {1 0 1}

test ladder-generator-subckt-undefined {a ladder on a chain that the file does not define fails} -body {
    set path [ladder_schematic_variant chain8_gone ".subckt bmr_chain8 a b sub" ".subckt bmr_chain8x a b sub"]
    list {*}[ladder_generate chain8_gone $path] [string match *bmr_chain8* $ladder_message(chain8_gone)]
} -result {1 0 1}

test ladder-generator-no-bmr {a schematic without .subckt bmr fails and writes nothing} -body {
    set path [ladder_schematic_variant no_bmr ".subckt bmr VDD" ".subckt bmr_other VDD"]
    ladder_generate no_bmr $path
} -result {1 0}

test ladder-generator-missing-file {a schematic that does not exist fails and writes nothing} -body {
    ladder_generate missing [file join $cases no_such_bmr.spice]
} -result {1 0}

# ---------------------------------------------------------------------------------------------
# The bench. Hand figures: with ideal switches the ladder's conductance is (0.8 + code / 64)
# units, so R_dut / R_sch at a code is G_sch / G_dut.

test ladder-bench-clean {the schematic's ladder as the test cell: r_err_pct 0 within rounding} -body {
    lassign [ladder_error clean] rc error
    list $rc [expr {[string is double -strict $error] && abs($error) < 1e-6}]
} -result {0 1}

test ladder-bench-clean-figures {the clean run prints r_err_pct and both resistances at codes 0, 1, 63, 64 and 127} -body {
    lassign [ladder_figures clean] rc figures
    dict keys $figures
} -result {r_err_pct r_dut_code0_kohm r_sch_code0_kohm r_dut_code1_kohm r_sch_code1_kohm\
    r_dut_code63_kohm r_sch_code63_kohm r_dut_code64_kohm r_sch_code64_kohm r_dut_code127_kohm\
    r_sch_code127_kohm}

# The unit at tt_27 from the kit's characterisation. At code 0 no switch conducts, and the
# schematic reads R_u / 0.8 to the model's voltage coefficient, about 0.001 %. At code 127 the
# seven switches (76 Ohm each, 0.1 % of a unit) add about 0.05 %.
test ladder-bench-hand {the schematic at codes 0 and 127 within 0.1 % of R_u / (0.8 + code / 64)} -body {
    set r_unit [dict get [analysis::read_kit_params [file join $root analysis kit_params.txt]] tt_27 r_unit]
    lassign [ladder_figures clean] rc figures
    set out {}
    foreach code {0 127} {
        set hand [expr {$r_unit / (0.8 + $code / 64.0) / 1000}]
        set sch [dict get $figures r_sch_code${code}_kohm]
        lappend out [expr {abs($sch / $hand - 1) < 1e-3 ? "ok" : "$sch kOhm, hand $hand"}]
    }
    set out
} -result {ok ok}

# A cell that defines a bmr_unit of its own, two units in series, and holds one from NS to VSS:
# the cell reads 2 R_u and the schematic still R_u / 0.8, each with its own unit.
test ladder-bench-own-unit {a test cell's own bmr_unit and the schematic's do not take each other's place} -body {
    set r_unit [dict get [analysis::read_kit_params [file join $root analysis kit_params.txt]] tt_27 r_unit]
    lassign [ladder_figures own_unit] rc figures
    set dut [dict get $figures r_dut_code0_kohm]
    set sch [dict get $figures r_sch_code0_kohm]
    list $rc [expr {abs($dut / (2 * $r_unit / 1000) - 1) < 1e-3 ? "ok" : "dut $dut kOhm"}] \
        [expr {abs($sch / ($r_unit / 0.8 / 1000) - 1) < 1e-3 ? "ok" : "schematic $sch kOhm"}]
} -result {0 ok ok}

# XRF5 of two units: the fixed part is 1 + 1 / 3.5 units, 0.7778 in place of 0.8, and code 0,
# with no switch on, reads 0.8 / 0.7778 - 1 = 2.857 %.
test ladder-bench-fixed-unit-long {a fixed unit doubled reads 2.857 % at code 0} -body {
    lassign [ladder_error fixed] rc error
    list $rc [expr {abs($error - 2.857) < 0.01 ? "ok" : $error}]
} -result {0 ok}

# Branch 6 of two units: 32 LSB in place of 64, at code 64 1.8 / 1.3 - 1 = 38.46 %, the switch
# shifting it by under 0.1.
test ladder-bench-branch6-long {one unit added to branch 6 reads 38.46 % at code 64} -body {
    lassign [ladder_error branch6] rc error
    list $rc [expr {abs($error - 38.46) < 0.1 ? "ok" : $error}]
} -result {0 ok}

# Reversed, code 64 turns on branch 0: 1.8 / 0.815625 - 1 = 120.7 %.
test ladder-bench-reversed {bits wired in reverse read 120.7 % at code 64, past 1 %} -body {
    lassign [ladder_error reversed] rc error
    list $rc [expr {$error > 1}] [expr {abs($error - 120.7) < 0.2 ? "ok" : $error}]
} -result {0 1 ok}

test ladder-bench-switch-open {branch 6's switch open: code 64 reads 1.8 / 0.8 - 1 = 125 %} -body {
    lassign [ladder_error open6] rc error
    lassign [ladder_figures open6] rc figures
    list $rc [expr {abs($error - 125) < 0.2 ? "ok" : $error}] \
        [expr {abs([dict get $figures r_dut_code64_kohm] / [dict get $figures r_dut_code0_kohm] - 1) < 1e-3}]
} -result {0 ok 1}

# Failures

test ladder-bench-port-missing {a cell without TRIM6: ngspice fails, no r_err_pct} -body {
    lassign [ladder_error no_trim6] rc error
    list [expr {$rc != 0}] $error
} -result {1 -}

test ladder-bench-no-cell {no test cell at all: ngspice fails, no r_err_pct} -body {
    lassign [ladder_error no_cell] rc error
    list [expr {$rc != 0}] $error
} -result {1 -}

test ladder-bench-no-current {NS open inside the cell: no current at code 0, the run fails} -body {
    lassign [bg_wait ladder_ns_open] rc out
    list $rc [regexp -line {^ladder: no current into NS read at code 0 } $out] [lindex [ladder_error ns_open] 1]
} -result {1 1 -}

test ladder-bench-current-unread {the source Vdut gone: its current cannot be read, the run fails} -body {
    lassign [bg_wait ladder_no_source] rc out
    list $rc [regexp -line {^ladder: no current into NS read at code 0 } $out] [lindex [ladder_error no_source] 1]
} -result {1 1 -}
