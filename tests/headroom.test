# The headroom table, benches/review/bmr_headroom.tcl, on the logs of tests/cases/headroom_*

source [file join $::root benches review bmr_headroom.tcl]

# The case tests/cases/headroom_CASE laid out as signoff leaves a run, in build/tests/headroom/TAG:
# CORNER.txt as CORNER/run.log and CORNER.sp as CORNER/run.sp (git ignores *.log). Each
# {corner old new} of EDITS is applied to that corner's log; an edit that finds no text fails.
proc headroom_case {tag case {edits {}}} {
    set dir [file join $::scratch headroom $tag]
    file delete -force $dir
    file mkdir $dir
    set files [glob -nocomplain -directory [file join $::cases headroom_$case] *.txt *.sp]
    if {[llength $files] == 0} { error "no files in tests/cases/headroom_$case" }
    foreach path $files {
        set corner [file join $dir [file rootname [file tail $path]]]
        file mkdir $corner
        file copy $path [file join $corner [expr {[string match *.txt $path] ? "run.log" : "run.sp"}]]
    }
    foreach {corner old new} $edits {
        set log [file join $dir $corner run.log]
        set text [read_file $log]
        if {[string first $old $text] < 0} { error "$corner/run.log holds no \"$old\"" }
        bricks::write_text $log [string map [list $old $new] $text]
    }
    return $dir
}

proc headroom_runs {tag case {edits {}}} {
    headroom::read_runs [headroom_case $tag $case $edits]
}

# Runs the script on FOLDER: {exit-code output}
proc headroom_script {folder} {
    set rc [catch {exec tclsh [file join $::root benches review bmr_headroom.tcl] $folder 2>@1} \
        out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "tclsh did not run: $out" }
        set status [lindex $code 2]
    }
    list $status $out
}

# The output's line that begins with PREFIX, or "none"
proc headroom_line {out prefix} {
    foreach line [split $out \n] {
        if {[string match $prefix* $line]} { return $line }
    }
    return none
}

# One figure of the tt_27 log of headroom_two, to 0.1 uV
proc headroom_figure {group} {
    set log [file join $::cases headroom_two tt_27.txt]
    format %.4f [dict get [headroom::read_log $log] $group]
}

set headroom_m2_tt   {headroom_m2_mv = 5.4877418578e+01}
set headroom_m1_sf   {headroom_m1_mv = 4.4000000000e+01}
set headroom_m3c_tt  {headroom_m3c_mv = 5.6253424937e+02}
set headroom_m6c_sf  {headroom_m6c_mv = 4.8100000000e+02}
set headroom_diode   {nc_minus_vg_mv = 7.5000000000e+01}

# ---------------------------------------------------------------------------------------------
# Reading

# The tt_27 log's figures all differ, so a figure read into the wrong group fails.
foreach {group want} {
    m1 63.8235 m2 54.8774 m1c 451.3059 m2c 211.8734 m3 70.3948 m4 71.7521 m6 70.4011
    m3c 562.5342 m4c 802.1685 m6c 563.4459 nc_minus_vg 81.1514
} {
    test headroom-read-$group "the log's $group figure reads as $want mV" \
        -body [list headroom_figure $group] -result $want
}

test headroom-read-corners-in-order {both corner folders are read, tt before sf} -body {
    dict keys [headroom_runs corners two]
} -result {tt_27 sf_rh_m40}

# ---------------------------------------------------------------------------------------------
# Worst

test headroom-worst-later-corner {M2 at sf_rh_m40 (41.5 mV) under M2 at tt_27 (54.9 mV)} -body {
    headroom::worst [headroom_runs worst_sf two]
} -result {m2 sf_rh_m40 41.5}

test headroom-worst-earlier-corner {M2 at tt_27 put to 40 mV, under sf_rh_m40's 41.5 mV} -body {
    headroom::worst [headroom_runs worst_tt two [list tt_27 $headroom_m2_tt {headroom_m2_mv = 40}]]
} -result {m2 tt_27 40.0}

test headroom-worst-earlier-device {M1 at sf_rh_m40 put to 41.4 mV, under M2 after it} -body {
    headroom::worst [headroom_runs worst_m1 two \
        [list sf_rh_m40 $headroom_m1_sf {headroom_m1_mv = 41.4}]]
} -result {m1 sf_rh_m40 41.4}

test headroom-worst-later-device {M6C at sf_rh_m40 put to 41.4 mV, under M2 before it} -body {
    headroom::worst [headroom_runs worst_m6c two \
        [list sf_rh_m40 $headroom_m6c_sf {headroom_m6c_mv = 41.4}]]
} -result {m6c sf_rh_m40 41.4}

test headroom-worst-named-in-output {the script names the least margin and where} -body {
    headroom_line [lindex [headroom_script [headroom_case output two]] 1] "Least margin"
} -result {Least margin: M2 at sf_rh_m40, 41.50 mV (at least 30 mV wanted).}

# ---------------------------------------------------------------------------------------------
# V(nc) = V(vg) (design review R20)

test headroom-diode-just-inside {V(nc) - V(vg) of 0.999 and -0.999 mV are flagged} -body {
    list [headroom::diode_corners [headroom_runs diode_in two \
            [list sf_rh_m40 $headroom_diode {nc_minus_vg_mv = 0.999}]]] \
        [headroom::diode_corners [headroom_runs diode_in_minus two \
            [list sf_rh_m40 $headroom_diode {nc_minus_vg_mv = -0.999}]]]
} -result {sf_rh_m40 sf_rh_m40}

test headroom-diode-just-past {V(nc) - V(vg) of 1.001 and -1.001 mV are not flagged} -body {
    list [headroom::diode_corners [headroom_runs diode_out two \
            [list sf_rh_m40 $headroom_diode {nc_minus_vg_mv = 1.001}]]] \
        [headroom::diode_corners [headroom_runs diode_out_minus two \
            [list sf_rh_m40 $headroom_diode {nc_minus_vg_mv = -1.001}]]]
} -result {{} {}}

test headroom-diode-exits-one {a flagged corner is named, and the script exits 1} -body {
    lassign [headroom_script [headroom_case diode_exit two \
        [list sf_rh_m40 $headroom_diode {nc_minus_vg_mv = 0.999}]]] status out
    list $status [headroom_line $out "V(nc) within"]
} -result {1 {V(nc) within 1 mV of V(vg), M1C a diode (design review R20): sf_rh_m40.}}

# ---------------------------------------------------------------------------------------------
# The 30 mV limit

test headroom-limit-just-under {M3C at tt_27 of 29.99 mV is a miss, in the table and exit 1} -body {
    set headroom_dir [headroom_case under two \
        [list tt_27 $headroom_m3c_tt {headroom_m3c_mv = 29.99}]]
    lassign [headroom_script $headroom_dir] status out
    list [headroom::misses [headroom::read_runs $headroom_dir]] $status \
        [string match {*| 29.99 miss |*} [headroom_line $out "| tt_27 |"]] \
        [headroom_line $out "Misses"]
} -result {{{m3c tt_27 29.99}} 1 1 {Misses under 30 mV: M3C at tt_27 (29.99 mV).}}

test headroom-limit-just-over {M3C at tt_27 of 30.01 mV holds, and the script exits 0} -body {
    set headroom_dir [headroom_case over two \
        [list tt_27 $headroom_m3c_tt {headroom_m3c_mv = 30.01}]]
    lassign [headroom_script $headroom_dir] status out
    list [headroom::misses [headroom::read_runs $headroom_dir]] $status [string match *miss* $out]
} -result {{} 0 0}

# ---------------------------------------------------------------------------------------------
# Missing or garbled input

test headroom-no-folder-fails {a folder that does not exist fails} -body {
    headroom::read_runs [file join $cases headroom_not_there]
} -returnCodes error -match glob -result "*headroom_not_there: no such folder"

# An empty folder in place of a run
proc headroom_empty {} {
    set dir [file join $::scratch headroom empty]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# The script's exit code on each bad input, and 1 where it printed a table
proc headroom_bad_exits {} {
    set folders [list [file join $::cases headroom_not_there] [headroom_empty]]
    foreach case {no_log missing_figure not_number garbled} {
        lappend folders [headroom_case $case $case]
    }
    lmap folder $folders {
        lassign [headroom_script $folder] status out
        list $status [string match "*| Corner |*" $out]
    }
}

test headroom-empty-folder-fails {a folder without corner folders fails} -body {
    headroom::read_runs [headroom_empty]
} -returnCodes error -match glob -result "*empty: no corner folder"

test headroom-no-log-fails {a corner folder without run.log fails, naming it} -body {
    headroom_runs no_log no_log
} -returnCodes error -match glob -result "*sf_rh_m40*run.log: no log"

test headroom-missing-figure-fails {a log without headroom_m6c_mv fails, naming it} -body {
    headroom_runs missing_figure missing_figure
} -returnCodes error -match glob -result "*tt_27*run.log: no headroom_m6c_mv"

test headroom-not-number-fails {a figure of nan fails, naming the line} -body {
    headroom_runs not_number not_number
} -returnCodes error -match glob -result "*run.log:9: headroom_m2_mv is \"nan\", not a number"

test headroom-garbled-fails {a figure line without = fails, naming the line} -body {
    headroom_runs garbled garbled
} -returnCodes error -match glob -result "*run.log:11: cannot parse*"

test headroom-ngspice-error-fails {a log with an ngspice error fails, figures and all} -body {
    headroom_runs ngspice_error two [list tt_27 {Note: Simulation} \
        "Reference value :  0.00000e+00Error: no such device or model name\nNote: Simulation"]
} -returnCodes error -match glob -result "*tt_27*run.log:19: ngspice error: *"

test headroom-bad-input-exits-two {the script exits 2 on each bad input, printing no table} -body {
    headroom_bad_exits
} -result {{2 0} {2 0} {2 0} {2 0} {2 0} {2 0}}

# ---------------------------------------------------------------------------------------------
# The deck's groups as the schematic draws them

# Groups of the subckt bmr: XM<group>_<k> lines, in order, each {group fingers pmos}
proc headroom_schematic_groups {} {
    set out {}
    set fingers {}
    set inside 0
    foreach line [spice_lines [file join $::root design bmr bmr.spice]] {
        if {[regexp {^\.subckt\s+bmr\s} $line]} { set inside 1 }
        if {[regexp {^\.ends\s+bmr\s*$} $line]} { set inside 0 }
        if {!$inside} continue
        # Name, drain, gate, source, body, model
        if {![regexp {^X(M[[:alnum:]]+)_\d+\s+(?:\S+\s+){4}(\S+)} $line -> group model]} continue
        dict lappend fingers [string tolower $group] $model
    }
    dict for {group models} $fingers {
        set pmos [expr {[lsort -unique $models] eq "sky130_fd_pr__pfet_01v8"}]
        lappend out [list $group [llength $models] $pmos]
    }
    return $out
}

proc headroom_deck_groups {} {
    set text [read_file [file join $::root benches review headroom.sp]]
    if {![regexp -line {^set headroom_groups = \( (.*) \)$} $text -> groups] ||
        ![regexp -line {^compose headroom_fingers values (.*)$} $text -> fingers] ||
        ![regexp -line {^compose headroom_pmos values (.*)$} $text -> pmos]} {
        error "headroom.sp lacks headroom_groups, headroom_fingers or headroom_pmos"
    }
    if {[llength $groups] != [llength $fingers] || [llength $groups] != [llength $pmos]} {
        error "headroom.sp: [llength $groups] groups, [llength $fingers] finger counts,\
            [llength $pmos] kinds"
    }
    lmap g $groups f $fingers p $pmos {list $g $f $p}
}

test headroom-deck-groups-equal-schematic {the deck's groups, fingers and kinds are the schematic's} -body {
    set headroom_schematic [headroom_schematic_groups]
    set headroom_deck [headroom_deck_groups]
    expr {$headroom_deck eq $headroom_schematic ? "equal" :
        "deck {$headroom_deck} schematic {$headroom_schematic}"}
} -result equal

test headroom-script-groups-equal-deck {the script reads the deck's groups, in its order} -body {
    expr {$headroom::groups eq [lmap g [headroom_deck_groups] {lindex $g 0}]}
} -result 1
