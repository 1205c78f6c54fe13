# The tcltest suite of the primitive library, run inside Magic by `make test`
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join $root build tests]
# ngspice expands $ROOT in an .include, as signoff does for the benches
set env(ROOT) $root
set started [::tcl::clock::milliseconds]

# Any error before the tests run must still end Magic (it would wait for commands) and fail.
if {[catch {
    lappend auto_path [file join $root lib]
    package require tcltest
    package require bricks
    # Options given here stop tcltest from reading Magic's own command line as its options.
    tcltest::configure -verbose {body error} -singleproc 1
    namespace import ::tcltest::test
    file delete -force $scratch
    file mkdir $scratch
    units internal
} err]} {
    puts "tests/all.tcl cannot start: $err"
    puts "0 passed, 1 failed"
    exit 1
}

# ---------------------------------------------------------------------------------------------
# Helpers

# The ports of the .subckt line of a netlist text, in order.
proc subckt_ports {text} {
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s*(.*)$} $line -> ports]} { return [string trim $ports] }
    }
    error "no .subckt line in: $text"
}

# The device lines of a netlist text, each with its numbers written alike (W=1.0 as W=1), sorted:
# the order of device lines means nothing to SPICE or LVS.
proc device_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set fields {}
        foreach f $line {
            if {[regexp {^(\w+)=(.*)$} $f -> k v] && [string is double -strict $v]} {
                set f $k=[format %g $v]
            }
            lappend fields $f
        }
        lappend out [join $fields " "]
    }
    return [lsort $out]
}

# The fingers of a unit pattern (a unit is two fingers of one device), one letter a finger.
proc unit_fingers {units} {
    set f {}
    foreach u $units { lappend f $u $u }
    return $f
}

# Draws a mirror into a new, empty cell of the running Magic. Returns "drawn" when bricks::mirror
# gives a bbox of positive area and the cell holds the device layer (nmos or pmos), else what
# is wrong. Errors of bricks::mirror pass through.
proc draws {cell args} {
    if {[file exists $cell.mag] || [lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "cell $cell is not new: a test would see old layout"
    }
    load $cell -silent
    set r [bricks::mirror {*}$args]
    if {![dict exists $r bbox]} { return "no bbox in the result" }
    lassign [dict get $r bbox] x1 y1 x2 y2
    if {!($x2 > $x1 && $y2 > $y1)} { return "bbox [dict get $r bbox] has no area" }
    set g [bricks::rule grid]
    box values [expr {round($x1/$g)}] [expr {round($y1/$g)}] \
        [expr {round($x2/$g)}] [expr {round($y2/$g)}]
    select area
    set layers [lindex [what -list] 0]
    select clear
    if {[llength $layers] == 0} { return "cell $cell is empty" }
    set type [dict get [bricks::mirror_params {*}$args] type]
    if {[lsearch -exact $layers $type] < 0} { return "no $type device in $cell: $layers" }
    return drawn
}

# Calls bricks::mirror in a new cell and returns its error (or "no error").
proc mirror_error {cell args} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} { error "cell $cell is not new" }
    load $cell -silent
    if {[catch {bricks::mirror {*}$args} err]} { return -code error $err }
    return "no error"
}

proc read_file {path} {
    set f [open $path r]; set text [read $f]; close $f
    return $text
}

# Every file under a folder, at any depth (none if the folder does not exist).
proc files_under {dir} {
    set out [glob -nocomplain -types f -directory $dir *]
    foreach d [glob -nocomplain -types d -directory $dir *] {
        lappend out {*}[files_under $d]
    }
    return $out
}

# Writes a one-line sweep of one cell of any kind into a new folder of build/tests/limits, calls
# bricks::build_cell on it, and returns whether it failed (1) and every file it wrote besides
# the sweep.
proc build_writes {tag line} {
    set dir [file join $::scratch limits $tag]
    file delete -force $dir
    file mkdir $dir
    set sweep [file join $dir sweep.tcl]
    bricks::write_text $sweep "# $tag: one [lindex $line 0] whose parameters must fail\n$line\n"
    set name [lindex $line 1]
    set rc [catch {bricks::build_cell $sweep $name [file join $dir out]} err]
    set written [lsearch -all -inline -not -exact [files_under $dir] $sweep]
    if {[file exists $name.mag]} { lappend written ./$name.mag }
    return [list $rc $written]
}

# Starts CMD in the folder DIR without waiting, under the name TAG (unique over all the test
# files); bg_wait gives its exit code and output. ngspice reads .spiceinit from the folder it
# starts in: one thread a run.
proc bg_start {tag dir cmd} {
    file mkdir $dir
    bricks::write_text [file join $dir .spiceinit] "set num_threads=1\n"
    set here [pwd]
    cd $dir
    try {
        set ::bg_ch($tag) [open |[concat $cmd [list 2>@1]] r]
    } finally {
        cd $here
    }
}

# Waits for the run TAG; returns {exit-code output}, both kept for the next call. A run that
# could not start (its error in ::bg_failed(TAG)) fails the test that waits for it.
proc bg_wait {tag} {
    if {[info exists ::bg_failed($tag)]} { error "run $tag did not start: $::bg_failed($tag)" }
    if {![info exists ::bg_done($tag)]} {
        set ch $::bg_ch($tag)
        set out [read $ch]
        set rc [catch {close $ch}]
        set ::bg_done($tag) [list $rc $out]
    }
    return $::bg_done($tag)
}

# The port names of a Magic .mag file, in the order of their port numbers.
proc mag_port_order {path} {
    set ports {}
    set label ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^[rf]label\s.*\s(\S+)$} $line -> label]} continue
        if {[regexp {^port\s+(\d+)} $line -> n]} { lappend ports [list $n $label] }
    }
    return [lmap p [lsort -integer -index 0 $ports] {lindex $p 1}]
}

# Builds every cell of tests/cases/sweep_passive.tcl once, each in a new Magic cell, into
# build/tests/passive; returns the folder.
proc build_passive {} {
    set out [file join $::scratch passive]
    if {![info exists ::passive_built]} {
        set ::passive_built 1
        set sweep [file join $::cases sweep_passive.tcl]
        foreach name [dict keys [bricks::read_sweep $sweep]] {
            bricks::build_cell $sweep $name $out
        }
    }
    return $out
}

# Lines of a file without SPICE continuation lines (+ joins a line to the one before).
proc spice_lines {path} {
    set out {}
    foreach line [split [read_file $path] \n] {
        if {[string match +* $line] && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The text of the stand-in deck tests/cases/NAME.sp with each pair of EDITS (a text of the deck,
# what replaces it) applied; a text that the deck does not hold fails, so that no edit goes unseen.
proc standin_text {name {edits {}}} {
    set text [read_file [file join $::cases $name.sp]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} { error "$name.sp holds no \"$old\"" }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Writes TEXT to build/tests/GROUP/TAG/run.sp and runs `ngspice -b run.sp` there. Returns
# {exit-status output}.
proc deck_run {group tag text} {
    set dir [file join $::scratch $group $tag]
    file delete -force $dir
    bricks::write_text [file join $dir run.sp] $text
    set here [pwd]
    cd $dir
    try {
        set rc [catch {exec ngspice -b run.sp 2>@1} out opts]
    } finally {
        cd $here
    }
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "ngspice did not run in $dir: $out" }
        set status [lindex $code 2]
    }
    list $status $out
}

# Runs the stand-in NAME with EDITS by `ngspice -b run.sp` in build/tests/GROUP/TAG, each key of
# the dict INCS (a placeholder of the deck, such as TRIM_SEARCH) replaced with the path of the
# project's file that it names. Returns {exit-status output deck-text}.
proc standin_run {group tag name incs {edits {}}} {
    set text [standin_text $name $edits]
    set map {}
    dict for {key path} $incs { lappend map $key [file join $::root $path] }
    set text [string map $map $text]
    return [list {*}[deck_run $group $tag $text] $text]
}

# The lines of benches/bmr/DECK after its include of dut.inc.
proc bench_after_dut {deck} {
    set bench [read_file [file join $::root benches bmr $deck]]
    set inc ".include \$ROOT/benches/bmr/dut.inc\n"
    set from [string first $inc $bench]
    if {$from < 0} { error "$deck does not include dut.inc" }
    string range $bench [expr {$from + [string length $inc]}] end
}

# The stand-in NAME with EDITS up to its include of TRIM_SEARCH, then DECK's own lines after its
# include of dut.inc, in place of the stand-in's search and tail.
proc standin_bench {name edits deck} {
    set text [standin_text $name $edits]
    set at [string first ".include TRIM_SEARCH\n" $text]
    if {$at < 0} { error "$name.sp does not include TRIM_SEARCH" }
    return "[string range $text 0 [expr {$at - 1}]][bench_after_dut $deck]"
}

# The kit's tt models at 27 C, included file by file as signoff's header does: ngspice reads
# them in a fraction of the time that the combined .lib takes.
proc kit_tt {} {
    if {[info procs analysis::kit_header] eq ""} { source [file join $::root analysis analysis.tcl] }
    analysis::kit_header {name tt_27 process tt temp 27 res nom cap nom}
}

# Magic's DRC reasons for the whole of the cell loaded last, sub-cells included
proc drc_reasons {} {
    select top cell
    drc on
    drc check
    drc catchup
    set reasons {}
    foreach {why boxes} [drc listall why] { lappend reasons $why }
    return $reasons
}

# The sweep of the project: a dict NAME -> {kind KIND args {...}} in file order.
proc sweep_cells {} {
    return [bricks::read_sweep [file join $::root design prims sweep.tcl]]
}

# ---------------------------------------------------------------------------------------------
# 1. The netlist writer: port order and device lines (drain gate source body, model, W, L, m).

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

test netlist-plain-ports-in-order {a plain mirror's .subckt ports are IN OUT S B} -body {
    subckt_ports [bricks::mirror_netlist m_plain -type nmos -w 1 -l 0.5 -ratio 2 -fingers 4]
} -result {IN OUT S B}

test netlist-plain-device-lines {plain: A is the diode (m = fingers), B has m = ratio x fingers} -body {
    device_lines [bricks::mirror_netlist m_plain -type nmos -w 1 -l 0.5 -ratio 2 -fingers 4]
} -result [lsort [list \
    "XA IN IN S B $nfet W=1 L=0.5 m=4" \
    "XB OUT IN S B $nfet W=1 L=0.5 m=8"]]

test netlist-cascode-ports-in-order {a cascoded mirror's .subckt ports are IN OUT VC S B} -body {
    subckt_ports [bricks::mirror_netlist m_casc -type pmos -w 2 -l 1 -ratio 2 -fingers 2 -cascode 1]
} -result {IN OUT VC S B}

test netlist-cascode-device-lines {cascode: main gates on IN, cascode gates on VC, m per device} -body {
    device_lines [bricks::mirror_netlist m_casc -type pmos -w 2 -l 1 -ratio 2 -fingers 2 -cascode 1]
} -result [lsort [list \
    "XA XA IN S B $pfet W=2 L=1 m=2" \
    "XB XB IN S B $pfet W=2 L=1 m=4" \
    "XCA IN VC XA B $pfet W=2 L=1 m=2" \
    "XCB OUT VC XB B $pfet W=2 L=1 m=4"]]

test netlist-split-ports-in-order {a split-source mirror's .subckt ports are IN OUT SA SB B} -body {
    subckt_ports [bricks::mirror_netlist m_split -type nmos -w 1 -l 4 -ratio 4 -fingers 2 -split 1]
} -result {IN OUT SA SB B}

test netlist-split-device-lines {split: A's source on SA, B's on SB} -body {
    device_lines [bricks::mirror_netlist m_split -type nmos -w 1 -l 4 -ratio 4 -fingers 2 -split 1]
} -result [lsort [list \
    "XA IN IN SA B $nfet W=1 L=4 m=2" \
    "XB OUT IN SB B $nfet W=1 L=4 m=8"]]

test netlist-writes-comment-subckt-devices-ends {bricks::netlist: comment, .subckt, device, .ends} -body {
    bricks::netlist cell_x {D G S B} \
        [list [dict create name M1 pins {D G S B} model $nfet params {W 1 L 0.5 m 2}]] "why"
} -result "* why\n.subckt cell_x D G S B\nXM1 D G S B $nfet W=1 L=0.5 m=2\n.ends cell_x\n"

test netlist-device-missing-key-fails {bricks::netlist: a device without any one key fails} -body {
    set good [dict create name M1 pins {D G S B} model $nfet params {W 1 L 0.5 m 2}]
    set out {}
    foreach key {name pins model params} {
        set rc [catch {bricks::netlist cell_x {D G S B} [list [dict remove $good $key]]} err]
        lappend out $key $rc [string match *$key* $err]
    }
    set out
} -result {name 1 1 pins 1 1 model 1 1 params 1 1}

test netlist-no-ports-fails {bricks::netlist: a cell without ports fails} -body {
    bricks::netlist cell_x {} [list [dict create name M1 pins {D G S B} model $nfet params {W 1}]]
} -returnCodes error -match glob -result "*ports*"

# ---------------------------------------------------------------------------------------------
# 2. Finger patterns: the derived pattern (counts, common centroid) and a given one.

# The derived pattern for each ratio at several unit counts (1:1 needs an even unit count).
set derived_cases {
    1 {4 8 12 16}
    2 {2 4 6 8 10 16}
    4 {2 4 6 8 10 16}
}

test pattern-derived-finger-counts {derived: A has -fingers fingers, B ratio x as many} -body {
    set bad {}
    foreach {ratio flist} $derived_cases {
        foreach f $flist {
            set p [bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio $ratio -fingers $f]
            set fingers [unit_fingers [dict get $p units]]
            set na [llength [lsearch -all -exact $fingers A]]
            set nb [llength [lsearch -all -exact $fingers B]]
            if {$na != $f || $nb != $ratio * $f || $na + $nb != [llength $fingers]} {
                lappend bad "1:$ratio F=$f: [join $fingers {}] has $na A, $nb B"
            }
        }
    }
    set bad
} -result {}

test pattern-derived-common-centroid {derived: the mean place of A fingers equals that of B} -body {
    set bad {}
    foreach {ratio flist} $derived_cases {
        foreach f $flist {
            set p [bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio $ratio -fingers $f]
            set fingers [unit_fingers [dict get $p units]]
            set sa 0; set sb 0; set na 0; set nb 0; set i 0
            foreach x $fingers {
                if {$x eq "A"} { incr sa $i; incr na } else { incr sb $i; incr nb }
                incr i
            }
            # Exact, in whole numbers: sa/na == sb/nb.
            if {$na == 0 || $nb == 0 || $sa * $nb != $sb * $na} {
                lappend bad "1:$ratio F=$f: [join $fingers {}]"
            }
        }
    }
    set bad
} -result {}

test pattern-derived-both-odd-fails {derived: one A unit and one B unit have no common centroid} -body {
    bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio 1 -fingers 2
} -returnCodes error -match glob -result "*centroid*"

test pattern-given-correct-accepted {given: BBAABBBBAABB at 1:2 with 4 A fingers is taken as is} -body {
    dict get [bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio 2 -fingers 4 \
        -pattern BBAABBBBAABB] units
} -result {B A B B A B}

test pattern-given-one-finger-short-fails {given: a pattern one finger short fails} -body {
    bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio 2 -fingers 4 -pattern BBAABBBBAAB
} -returnCodes error -match glob -result "*pattern*"

test pattern-given-too-many-a-fails {given: more A than the ratio allows (1:1 counts at 1:2) fails} -body {
    bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio 2 -fingers 4 -pattern BBAAAABB
} -returnCodes error -match glob -result "*pattern*"

test pattern-given-too-many-b-fails {given: more B than the ratio allows (1:3 counts at 1:2) fails} -body {
    bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio 2 -fingers 4 -pattern BBBBAABBBBAABB
} -returnCodes error -match glob -result "*pattern*"

test pattern-given-a-with-b-in-one-unit-fails {given: a unit of one A and one B finger fails} -body {
    bricks::mirror_params -type nmos -w 1 -l 0.5 -ratio 1 -fingers 4 -pattern ABBAABBA
} -returnCodes error -match glob -result "*pair*"

# ---------------------------------------------------------------------------------------------
# 3. Each checked parameter just past its limit fails and writes nothing; just inside, it draws.

# Parameters that draw; each case changes one of them.
set base {-type nmos -w 0.42 -l 0.15 -ratio 2 -fingers 2}

test limit-w-0p42-draws {W = 0.42 um, the kit's narrowest finger, draws} -body {
    draws t_w0p42 {*}$base -w 0.42
} -result drawn

test limit-w-0p415-fails {W = 0.415 um, under the kit's minimum, fails} -body {
    mirror_error t_w0p415 {*}$base -w 0.415
} -returnCodes error -match glob -result "*minimum*"

test limit-w-0p415-build-writes-nothing {build_cell with W = 0.415 fails and writes nothing} -body {
    build_writes w0p415 "mirror t_w0p415 $base -w 0.415"
} -result {1 {}}

test limit-l-0p15-draws {L = 0.15 um (poly.1a) draws} -body {
    draws t_l0p15 {*}$base -w 1 -l 0.15
} -result drawn

test limit-l-0p145-fails {L = 0.145 um, under poly.1a, fails} -body {
    mirror_error t_l0p145 {*}$base -l 0.145
} -returnCodes error -match glob -result "*minimum*"

test limit-l-0p145-build-writes-nothing {build_cell with L = 0.145 fails and writes nothing} -body {
    build_writes l0p145 "mirror t_l0p145 $base -l 0.145"
} -result {1 {}}

test limit-type-nmos-pmos-draw {the kit's device types nmos and pmos draw} -body {
    list [draws t_type_nmos {*}$base -type nmos] [draws t_type_pmos {*}$base -type pmos]
} -result {drawn drawn}

test limit-type-unknown-fails {an unknown device type fails and names it} -body {
    mirror_error t_type_nokit {*}$base -type nfet_nokit
} -returnCodes error -match glob -result "*nfet_nokit*"

test limit-type-unknown-build-writes-nothing {build_cell with an unknown type writes nothing} -body {
    build_writes type_nokit "mirror t_type_nokit $base -type nfet_nokit"
} -result {1 {}}

test limit-fingers-2-and-4-draw {2 and 4 fingers (even, 2 or more) draw} -body {
    list [draws t_fingers2 {*}$base -fingers 2] [draws t_fingers4 {*}$base -fingers 4]
} -result {drawn drawn}

test limit-fingers-odd-fails {3 fingers (odd: units are pairs) fails} -body {
    mirror_error t_fingers3 {*}$base -fingers 3
} -returnCodes error -match glob -result "*fingers*"

test limit-fingers-odd-build-writes-nothing {build_cell with 3 fingers writes nothing} -body {
    build_writes fingers3 "mirror t_fingers3 $base -fingers 3"
} -result {1 {}}

test limit-fingers-0-fails {0 fingers fails} -body {
    mirror_error t_fingers0 {*}$base -fingers 0
} -returnCodes error -match glob -result "*fingers*"

test limit-fingers-0-build-writes-nothing {build_cell with 0 fingers writes nothing} -body {
    build_writes fingers0 "mirror t_fingers0 $base -fingers 0"
} -result {1 {}}

test limit-ratio-1-draws {ratio 1 (with 4 fingers) draws} -body {
    draws t_ratio1 {*}$base -ratio 1 -fingers 4
} -result drawn

test limit-ratio-0-fails {ratio 0 fails} -body {
    mirror_error t_ratio0 {*}$base -ratio 0
} -returnCodes error -match glob -result "*ratio*"

test limit-ratio-0-build-writes-nothing {build_cell with ratio 0 writes nothing} -body {
    build_writes ratio0 "mirror t_ratio0 $base -ratio 0"
} -result {1 {}}

test limit-w-on-grid-draws {W = 0.425 um, on the 5 nm grid, draws} -body {
    draws t_w0p425 {*}$base -w 0.425
} -result drawn

test limit-w-off-grid-fails {W = 0.4213 um, off the 5 nm grid, fails} -body {
    mirror_error t_w0p4213 {*}$base -w 0.4213
} -returnCodes error -match glob -result "*grid*"

test limit-w-off-grid-build-writes-nothing {build_cell with W = 0.4213 writes nothing} -body {
    build_writes w0p4213 "mirror t_w0p4213 $base -w 0.4213"
} -result {1 {}}

test limit-known-options-draw {every known option given draws} -body {
    draws t_all_options {*}$base -pattern BBAABB -cascode 0 -split 0
} -result drawn

test limit-unknown-option-fails {an unknown option fails and names it} -body {
    mirror_error t_colour {*}$base -colour red
} -returnCodes error -match glob -result "*-colour*"

test limit-unknown-option-build-writes-nothing {build_cell with an unknown option writes nothing} -body {
    build_writes colour "mirror t_colour $base -colour red"
} -result {1 {}}

test limit-missing-value-fails {an option without its value fails} -body {
    mirror_error t_novalue -type nmos -w 0.42 -l 0.15 -ratio 2 -fingers
} -returnCodes error -match glob -result "*pairs*"

test limit-missing-value-build-writes-nothing {build_cell with a missing value writes nothing} -body {
    build_writes novalue "mirror t_novalue -type nmos -w 0.42 -l 0.15 -ratio 2 -fingers"
} -result {1 {}}

test limit-missing-option-fails {a mirror without -fingers fails and names it} -body {
    mirror_error t_nofingers -type nmos -w 0.42 -l 0.15 -ratio 2
} -returnCodes error -match glob -result "*-fingers*"

# ---------------------------------------------------------------------------------------------
# 4. Sweep files: a missing or garbled one fails, naming the line; a good one builds.

test sweep-missing-file-fails {read_sweep of a file that does not exist fails} -body {
    bricks::read_sweep [file join $cases sweep_not_there.tcl]
} -returnCodes error -match glob -result "*sweep_not_there.tcl*"

test sweep-unbalanced-brace-fails {read_sweep of a line with an unbalanced brace names the line} -body {
    bricks::read_sweep [file join $cases sweep_garbled.tcl]
} -returnCodes error -match glob -result "*sweep_garbled.tcl:4:*"

test sweep-unknown-kind-fails {read_sweep of an unknown kind names it and the line} -body {
    bricks::read_sweep [file join $cases sweep_unknown_kind.tcl]
} -returnCodes error -match glob -result "*sweep_unknown_kind.tcl:3:*widget_nokit*"

test sweep-repeated-name-fails {read_sweep of a name given twice names it and the line} -body {
    bricks::read_sweep [file join $cases sweep_repeated.tcl]
} -returnCodes error -match glob -result "*sweep_repeated.tcl:3:*twice_n*"

test sweep-odd-options-fails {read_sweep of an option without its value names the line} -body {
    bricks::read_sweep [file join $cases sweep_odd_options.tcl]
} -returnCodes error -match glob -result "*sweep_odd_options.tcl:3:*odd_n*"

test sweep-bad-name-fails {read_sweep of a cell name that is no Magic or SPICE name fails} -body {
    bricks::read_sweep [file join $cases sweep_bad_name.tcl]
} -returnCodes error -match glob -result "*sweep_bad_name.tcl:2:*Bad-Name*"

test sweep-no-cells-fails {read_sweep of a file with no cells fails} -body {
    bricks::read_sweep [file join $cases sweep_empty.tcl]
} -returnCodes error -match glob -result "*no cells*"

test sweep-small-reads {read_sweep of a good file: names in order, kind and options} -body {
    set cells [bricks::read_sweep [file join $cases sweep_small.tcl]]
    list [dict keys $cells] [dict get $cells small_n_1to2_f2 kind] \
        [dict get $cells small_p_split_1to1_f4 args]
} -result {{small_n_1to2_f2 small_p_split_1to1_f4} mirror\
    {-type pmos -w 0.42 -l 0.15 -ratio 1 -fingers 4 -split 1}}

# Builds the cells of tests/cases/sweep_small.tcl once into build/tests/build_small; returns
# the folder. Magic keeps a built cell, so a second build_cell of one name would not be new.
proc build_small {} {
    set out [file join $::scratch build_small]
    if {![info exists ::small_built]} {
        set ::small_built 1
        foreach name {small_n_1to2_f2 small_p_split_1to1_f4} {
            bricks::build_cell [file join $::cases sweep_small.tcl] $name $out
        }
    }
    return $out
}

test build-cell-small-writes-mag-and-spice {build_cell writes NAME.mag and NAME.spice of each cell} -body {
    set out [build_small]
    set bad {}
    foreach name {small_n_1to2_f2 small_p_split_1to1_f4} {
        set mag [file join $out $name.mag]
        set spice [file join $out $name.spice]
        if {![file exists $mag] || ![file exists $spice]} {
            lappend bad "$name: files [glob -nocomplain -tails -directory $out $name.*]"
            continue
        }
        set s [read_file $spice]
        if {![string match {\**} $s]} { lappend bad "$name.spice does not start with a comment" }
        if {![regexp -line "^\\.subckt ${name}( |\$)" $s]} { lappend bad "$name.spice: no .subckt $name" }
        if {![regexp -line {^magscale 1 2$} [read_file $mag]]} { lappend bad "$name.mag: no magscale 1 2" }
    }
    set bad
} -result {}

test build-cell-ports-of-mag-match-spice {the .mag's port numbers follow the .subckt's port order} -body {
    set out [build_small]
    set bad {}
    foreach name {small_n_1to2_f2 small_p_split_1to1_f4} {
        set order [subckt_ports [read_file [file join $out $name.spice]]]
        set mag [mag_port_order [file join $out $name.mag]]
        if {$mag ne $order} { lappend bad "$name: .mag ports {$mag}, .subckt {$order}" }
    }
    set bad
} -result {}

test build-cell-unknown-name-fails {build_cell of a name that the sweep does not list fails} -body {
    bricks::build_cell [file join $cases sweep_small.tcl] not_in_sweep [file join $scratch none]
} -returnCodes error -match glob -result "*not_in_sweep*"

# ---------------------------------------------------------------------------------------------
# 5. The project's own lists agree: sweep, sign-off cells, bench and its bias file.

test lists-signoff-cells-equal-sweep {signoff/prims.toml [library] cells = the sweep's names, in order} -body {
    set text [read_file [file join $root signoff prims.toml]]
    # Comment lines may hold quotes and brackets; drop them first.
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no cells = \[...\] in the \[library\] table"
    }
    set toml [lmap {all q} [regexp -all -inline {"([^"]*)"} $list] {set q}]
    set sweep [dict keys [sweep_cells]]
    expr {$toml eq $sweep ? "equal" : "toml {$toml} sweep {$sweep}"}
} -result equal

test lists-bench-instantiates-each-cell-once {each kind's bench has one X line for each cell of that kind} -body {
    set bad {}
    foreach {kind deck} {mirror mirror.sp diffpair pair.sp resarray res.sp mimarray mim.sp
                         ladder ladder.sp} {
        set lines [spice_lines [file join $root benches prims $deck]]
        # Subcircuits that the deck's own includes define, such as the schematic's ladder
        set own {}
        foreach line $lines {
            if {![regexp {^\.include \$ROOT/(\S+)} $line -> inc]} continue
            foreach l [spice_lines [file join $root $inc]] {
                if {[regexp -nocase {^\.subckt (\S+)} $l -> sub]} { lappend own $sub }
            }
        }
        set count [dict create]
        foreach line $lines {
            if {![regexp -nocase {^X} $line]} continue
            # The kit's own devices, such as a reference unit, are the bench's and no cell.
            set cell [lindex [lsearch -all -inline -not $line *=*] end]
            if {[string match sky130_fd_pr__* $cell] || $cell in $own} continue
            dict incr count $cell
        }
        dict for {name cell} [sweep_cells] {
            if {[dict get $cell kind] ne $kind} continue
            set n [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
            if {$n != 1} { lappend bad "$deck: $name $n times" }
        }
        dict for {name n} $count {
            if {![dict exists [sweep_cells] $name] || [dict get [sweep_cells] $name kind] ne $kind} {
                lappend bad "$deck: $name is no $kind of the sweep"
            }
        }
    }
    set bad
} -result {}

test lists-bench-nodes-match-ports {each X line of a signed-off bench has as many nodes as its cell has ports} -body {
    set text [read_file [file join $root signoff prims.toml]]
    set decks [lmap {all d} [regexp -all -inline -line {^\s*deck\s*=\s*"([^"]*)"} $text] {set d}]
    set cells [sweep_cells]
    set bad {}
    foreach deck $decks {
        if {![file exists [file join $root $deck]]} { lappend bad "$deck: missing"; continue }
        foreach line [spice_lines [file join $root $deck]] {
            if {![regexp -nocase {^X} $line]} continue
            set name [lindex $line end]
            if {![dict exists $cells $name]} continue
            set kind [dict get $cells $name kind]
            set ports [dict get [bricks::${kind}_params {*}[dict get $cells $name args]] ports]
            set nodes [lrange $line 1 end-1]
            if {[llength $nodes] != [llength $ports]} {
                lappend bad "$deck: [lindex $line 0] has [llength $nodes] nodes for {$ports}"
            }
        }
    }
    set bad
} -result {}

test lists-bias-has-iin-and-vc-for-each-mirror {mirror_bias.inc: iin_ for each mirror, vc_ for each cascoded one} -body {
    set iin {}; set vc {}
    foreach line [spice_lines [file join $root benches prims mirror_bias.inc]] {
        if {[regexp -nocase {^\.param\s+iin_(\S+)\s*=} $line -> n]} { lappend iin $n }
        if {[regexp -nocase {^\.param\s+vc_(\S+)\s*=} $line -> n]} { lappend vc $n }
    }
    set want_iin {}; set want_vc {}
    dict for {name cell} [sweep_cells] {
        if {[dict get $cell kind] ne "mirror"} continue
        lappend want_iin $name
        if {[dict get [bricks::mirror_params {*}[dict get $cell args]] cascode]} { lappend want_vc $name }
    }
    set bad {}
    if {[lsort $iin] ne [lsort $want_iin]} { lappend bad "iin_ for {[lsort $iin]}, mirrors {[lsort $want_iin]}" }
    if {[lsort $vc] ne [lsort $want_vc]} { lappend bad "vc_ for {[lsort $vc]}, cascoded {[lsort $want_vc]}" }
    set bad
} -result {}

# ---------------------------------------------------------------------------------------------
# 6. Rules.

test rule-known-returns-number {bricks::rule poly.4 is 0.075 um} -body {
    expr {[bricks::rule poly.4] == 0.075}
} -result 1

test rule-unknown-fails {bricks::rule of an unknown name fails, never a zero} -body {
    bricks::rule poly.nokit
} -returnCodes error -match glob -result "*poly.nokit*"

# ---------------------------------------------------------------------------------------------
# 7. The bias generator benches/prims/mirror_bias.tcl (a measurement of ours): bad inputs fail
#    and write nothing, and a second simulation holds what it writes to its definition.

# Runs the generator; returns {exit-code output-exists}.
proc run_bias {sweep out args} {
    file delete -force $out
    set rc [catch {exec tclsh [file join $::root benches prims mirror_bias.tcl] $sweep $out {*}$args} msg]
    return [list $rc [file exists $out]]
}

test bias-missing-sweep-fails {mirror_bias.tcl with a missing sweep fails and writes nothing} -body {
    run_bias [file join $::cases no_such_sweep.tcl] [file join $::scratch bias_missing.inc]
} -result {1 0}

test bias-garbled-sweep-fails {mirror_bias.tcl with a garbled sweep fails and writes nothing} -body {
    run_bias [file join $::cases sweep_garbled.tcl] [file join $::scratch bias_garbled.inc]
} -result {1 0}

test bias-unreachable-overdrive-fails {an overdrive past the gate sweep (1.5 V) fails, writes nothing} -body {
    run_bias [file join $::cases sweep_small.tcl] [file join $::scratch bias_far.inc] 1.5
} -result {1 0}

test bias-header-names-its-sweep {mirror_bias.tcl's header names the sweep file it read, not the project's} -body {
    set inc [file join $::scratch bias_header.inc]
    lassign [run_bias [file join $::cases sweep_small.tcl] $inc] rc exists
    if {$rc || !$exists} { error "generator failed on sweep_small" }
    lindex [split [read_file $inc] \n] 0
} -result {* Generated by benches/prims/mirror_bias.tcl from tests/cases/sweep_small.tcl; do not edit.}

# The second simulation: each device of sweep_small, diode-connected, driven by the written
# current from a current source (the generator swept a voltage instead), must show
# |vgs| - |vth| within 5 mV of the 0.2 V asked for: a current off by a factor of 2 moves the
# overdrive by about 80 mV.
test bias-current-gives-the-overdrive {the written current gives a 0.2 V overdrive in an op run} -body {
    set inc [file join $::scratch bias_small.inc]
    lassign [run_bias [file join $::cases sweep_small.tcl] $inc] rc exists
    if {$rc || !$exists} { error "generator failed on sweep_small" }
    set params [dict create]
    foreach line [split [read_file $inc] \n] {
        if {[regexp {^\.param iin_(\S+) = (\S+)$} $line -> name v]} { dict set params $name $v }
    }
    set deck "* second simulation of the bias\n[kit_tt]Vdd vdd 0 1.8\n"
    append deck "Xn dn dn 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2\n"
    append deck "In vdd dn [dict get $params small_n_1to2_f2]\n"
    append deck "Xp dp dp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4\n"
    append deck "Ip dp 0 [dict get $params small_p_split_1to1_f4]\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let ovn = v(dn) - abs(@m.xn.msky130_fd_pr__nfet_01v8\[vth\])\n"
    append deck "let ovp = 1.8 - v(dp) - abs(@m.xp.msky130_fd_pr__pfet_01v8\[vth\])\n"
    append deck "echo ov $&ovn $&ovp\n.endc\n.end\n"
    set sp [file join $::scratch bias_check.sp]
    bricks::write_text $sp $deck
    # In the scratch folder: ngspice writes its model check (bsim4v5.out) where it runs.
    # (The body runs at global scope: `here` there is the tests' folder, so a name of its own.)
    set bias_cwd [pwd]
    cd $::scratch
    try { set log [exec ngspice -b $sp 2>@1] } finally { cd $bias_cwd }
    if {![regexp -line {^ov (\S+) (\S+)$} $log -> ovn ovp]} { error "no overdrive in:\n$log" }
    list [expr {abs($ovn - 0.2) < 0.005}] [expr {abs($ovp - 0.2) < 0.005}]
} -result {1 1}

# ---------------------------------------------------------------------------------------------
# The other parts, one tcltest file each (tests/*.test), with the helpers above in scope. A file
# that cannot be read or stops with an error counts as a failed test.

set parts [lsort [glob -nocomplain -directory $here *.test]]
test parts-found {the tests/*.test files are found (none found would skip them all silently)} -body {
    expr {[llength $parts] > 0}
} -result 1
foreach part $parts {
    if {[catch {source $part} err]} {
        test part-[file rootname [file tail $part]]-loads "[file tail $part] runs to its end" \
            -body [list error $err] -result {}
    }
}

# ---------------------------------------------------------------------------------------------
# Summary: the Makefile looks for `N passed, 0 failed` in the last lines.

set passed $tcltest::numTests(Passed)
# A test that cannot run is a failure, so a skipped one counts as failed.
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
puts "run time [format %.1f [expr {([::tcl::clock::milliseconds] - $started) / 1000.0}]] s"
puts "$passed passed, $failed failed"
if {$failed > 0} {
    exit 1
}
quit -noprompt
