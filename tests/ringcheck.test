# The guard-ring check (checks/ringcheck.tcl and checks/ringcheck/): on cells that the test
# draws with the library's procs and saves in build/tests/ringcheck, and on small .mag files of
# tests/cases, each case that the specification lists passes or fails as it must, and a fault
# names the ring or device at fault. The hand-written cases: ringcheck_garbled.mag (its seventh
# line garbled), ringcheck_cut_short.mag (no << end >>) and ringcheck_sc_missing.mag (a closed
# ring and an nfet beside a use of a sky130_fd_sc_hd cell that the kit does not have). Sourced
# by tests/all.tcl inside Magic, with its helpers.

namespace eval ringcheck {}
foreach f [glob -directory [file join $root checks ringcheck] *.tcl] { source $f }
set rcdir [file join $scratch ringcheck]
file mkdir $rcdir

# Draws a new cell NAME by running BODY (the library's procs, in microns) in it, saves it as
# build/tests/ringcheck/NAME.mag and returns that path.
proc rc_cell {name body} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} { error "cell $name is not new" }
    load $name -silent
    uplevel #0 $body
    set path [file join $::rcdir $name.mag]
    save $path
    return $path
}

# Places a sky130_fd_sc_hd cell with the lower-left corner of its box at X, Y um; returns its
# box in microns. Magic puts a new use's origin at the box's corner: a first copy at 0, 0
# gives the offset of the box from the origin, and is deleted.
proc rc_place {cell x y} {
    set g [bricks::rule grid]
    box values 0 0 0 0
    getcell $cell
    lassign [select bbox] x1 y1
    delete
    set px [expr {round($x/$g) - $x1}]
    set py [expr {round($y/$g) - $y1}]
    box values $px $py $px $py
    getcell $cell
    lassign [select bbox] a b c d
    select clear
    return [lmap v [list $a $b $c $d] {expr {$v * $g}}]
}

# Erases the named layers (all paint if none are named) in the box, in microns.
proc rc_erase {box args} {
    set g [bricks::rule grid]
    lassign $box x1 y1 x2 y2
    box values [expr {round($x1/$g)}] [expr {round($y1/$g)}] [expr {round($x2/$g)}] [expr {round($y2/$g)}]
    if {[llength $args] == 0} { erase } else { foreach l $args { erase $l } }
}

# The faults of a cell, or "pass".
proc rc_judge {path} {
    set f [ringcheck::check $path]
    expr {[llength $f] ? $f : "pass"}
}

# A P-tap ring whose inside is 0 to 4 um each way (tap 0.29 um wide, outer edge -0.29 and
# 4.29), with an nfet inside.
set rc_ring {bricks::guardring ptap {0 0 4 4} B 1; bricks::rect nmos 1.5 1.5 2.5 2.5}

test ringcheck-closed-ring-passes {a closed P-tap ring with an nfet inside passes} -body {
    rc_judge [rc_cell rc_closed $rc_ring]
} -result pass

test ringcheck-gap-in-side-fails {a gap cut through one side (every layer) fails: open ring} -body {
    rc_judge [rc_cell rc_gap_side "$rc_ring; rc_erase {-0.29 1.8 0 2.2}"]
} -match glob -result "*open ring: P-tap diffusion (-0.290 -0.290 4.290 4.290) um encloses nothing*"

test ringcheck-gap-at-corner-fails {the corner square cut away (the sides touch at a point) fails} -body {
    rc_judge [rc_cell rc_gap_corner "$rc_ring; rc_erase {-0.29 -0.29 0 0}"]
} -match glob -result "*open ring*"

test ringcheck-gap-5nm-fails {a gap 5 nm wide fails} -body {
    rc_judge [rc_cell rc_gap_5nm "$rc_ring; rc_erase {-0.29 2.0 0 2.005}"]
} -match glob -result "*open ring*"

test ringcheck-gap-bridged-by-li-m1-fails {a gap in the diffusion alone, li and metal1 still over it, fails} -body {
    rc_judge [rc_cell rc_gap_bridged "$rc_ring; rc_erase {-0.29 1.8 0 2.2} psd psc"]
} -match glob -result "*open ring*"

test ringcheck-nfet-outside-fails {an nfet outside any ring fails and is named} -body {
    rc_judge [rc_cell rc_nfet_out "$rc_ring; bricks::rect nmos 6 1 7 2"]
} -result {{nfet_01v8 not inside a closed P-tap ring: 1 gate shape (6.000 1.000 7.000 2.000) um}}

test ringcheck-pfet-in-ptap-ring-fails {a pfet in an N-well inside a P-tap ring only fails} -body {
    rc_judge [rc_cell rc_pfet_ptap {bricks::guardring ptap {0 0 4 4} B 1
        bricks::rect nwell 0.5 0.5 3.5 3.5; bricks::rect pmos 1.5 1.5 2.5 2.5}]
} -result {{pfet_01v8 not inside a closed N-tap ring whose N-well holds it: 1 gate shape (1.500 1.500 2.500 2.500) um}}

test ringcheck-pfet-in-ntap-ring-passes {a pfet inside a closed N-tap ring, one N-well over both, passes} -body {
    rc_judge [rc_cell rc_pfet_ntap {bricks::guardring ntap {0 0 4 4} B 1; bricks::rect pmos 1.5 1.5 2.5 2.5}]
} -result pass

test ringcheck-sc-inside-fails {a sky130_fd_sc_hd buffer inside a ring fails} -body {
    rc_judge [rc_cell rc_sc_in {bricks::guardring ptap {0 0 6 6} B 1; rc_place sky130_fd_sc_hd__buf_1 1 1}]
} -match glob -result "*sky130_fd_sc_hd__buf_1 use * overlaps the P-tap ring*"

test ringcheck-sc-over-edge-fails {a buffer over the ring's edge by 5 nm fails} -body {
    rc_judge [rc_cell rc_sc_edge {bricks::guardring ptap {0 0 4 4} B 1; rc_place sky130_fd_sc_hd__buf_1 4.285 0}]
} -match glob -result "*overlaps the P-tap ring*"

test ringcheck-sc-just-outside-passes {a buffer whose box touches the ring's outer edge passes} -body {
    rc_judge [rc_cell rc_sc_out {bricks::guardring ptap {0 0 4 4} B 1; rc_place sky130_fd_sc_hd__buf_1 4.29 0}]
} -result pass

test ringcheck-buffer-and-tap-beside-ring-pass {a buffer and its tap cell beside a guarded nfet pass} -body {
    rc_judge [rc_cell rc_sc_beside "$rc_ring; rc_place sky130_fd_sc_hd__buf_1 6 0
        rc_place sky130_fd_sc_hd__tapvpwrvgnd_1 8 0"]
} -result pass

test ringcheck-ring-in-subcell-passes {a ring labelled only in a sub-cell, used by a top cell, passes} -body {
    rc_cell rc_sub $rc_ring
    rc_judge [rc_cell rc_top {box values 200 400 200 400; getcell [file join $rcdir rc_sub]; select clear}]
} -result pass

test ringcheck-sc-mag-missing-fails {a sky130_fd_sc_hd use whose .mag cannot be found fails} -body {
    ringcheck::check [file join $cases ringcheck_sc_missing.mag]
} -returnCodes error -match glob -result "*no sky130_fd_sc_hd__nosuchcell_1.mag found*"

test ringcheck-two-rings-open-right-named {two rings side by side, the right one open: it is named} -body {
    rc_judge [rc_cell rc_two_a "$rc_ring; bricks::guardring ptap {6 0 10 4} B2 2; bricks::rect nmos 7.5 1.5 8.5 2.5
        rc_erase {10 1.8 10.29 2.2}"]
} -result {{open ring: P-tap diffusion (5.710 -0.290 10.290 4.290) um encloses nothing} {nfet_01v8 not inside a closed P-tap ring: 1 gate shape (7.500 1.500 8.500 2.500) um}}

test ringcheck-two-rings-open-left-named {two rings side by side, the left one open: it is named} -body {
    rc_judge [rc_cell rc_two_b "$rc_ring; bricks::guardring ptap {6 0 10 4} B2 2; bricks::rect nmos 7.5 1.5 8.5 2.5
        rc_erase {-0.29 1.8 0 2.2}"]
} -result {{open ring: P-tap diffusion (-0.290 -0.290 4.290 4.290) um encloses nothing} {nfet_01v8 not inside a closed P-tap ring: 1 gate shape (1.500 1.500 2.500 2.500) um}}

test ringcheck-no-ring-fails {a cell with an nfet and no ring fails} -body {
    rc_judge [rc_cell rc_none {bricks::rect nmos 1 1 2 2}]
} -result {{no guard ring: no P-tap or N-tap diffusion in the cell} {nfet_01v8 not inside a closed P-tap ring: 1 gate shape (1.000 1.000 2.000 2.000) um}}

test ringcheck-missing-file-fails {a .mag that does not exist fails} -body {
    ringcheck::check [file join $cases ringcheck_not_there.mag]
} -returnCodes error -match glob -result "*missing or unreadable*"

test ringcheck-garbled-mag-fails {a .mag with a line of no known form fails, naming the line} -body {
    ringcheck::check [file join $cases ringcheck_garbled.mag]
} -returnCodes error -match glob -result "*ringcheck_garbled.mag:7: cannot read*"

test ringcheck-cut-short-mag-fails {a .mag cut short (no << end >>) fails} -body {
    ringcheck::check [file join $cases ringcheck_cut_short.mag]
} -returnCodes error -match glob -result "*no << end >> line*"

# The script itself: one line a cell, exit status 1 on any fault or a missing cell.
proc rc_script {cells} {
    set rc [catch {exec env RINGCHECK_CELLS=$cells magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $::root checks ringcheck.tcl] 2>@1} out]
    list $rc [lsearch -all -inline [split $out \n] ringcheck*]
}

test ringcheck-script-pass-and-fail {the script prints pass and fail lines and exits 1 on a fault} -body {
    rc_script [list [file join $rcdir rc_closed.mag] [file join $rcdir rc_gap_5nm.mag]]
} -match glob -result {1 {{ringcheck rc_closed: pass} {ringcheck rc_gap_5nm: fail: open ring*}}}

test ringcheck-script-all-pass-exits-0 {the script exits 0 when every cell passes} -body {
    rc_script [list [file join $rcdir rc_closed.mag]]
} -result {0 {{ringcheck rc_closed: pass}}}

test ringcheck-script-missing-cell-fails {the script fails a missing cell, and an empty list} -body {
    list [rc_script [list [file join $rcdir rc_not_there.mag]]] [lindex [rc_script ""] 0]
} -match glob -result {{1 {{ringcheck rc_not_there: fail: cannot be checked:*missing or unreadable}}} 1}
