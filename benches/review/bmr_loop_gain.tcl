# The loop gain of the reference's schematic, two ways (design review R8), beside equation (11)
# of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage Reference" (Liu and
# Baker), section III:
#   tclsh benches/review/bmr_loop_gain.tcl [CORNER CODE]     (default tt_27 42)
# 1. Equation (10) with the operating point's figures: M2's gate to its drain current,
#    1 / (1/gm2 + R), then that current back through M4's diode and M3 into M1's diode,
#    gm3 / (gm4 gm1): A = gm3 / (gm4 gm1 (1/gm2 + R)), the paper's form with gm3 = gm4 left
#    apart. gm of each device is the sum over its fingers; R = V(ns) / I(M2), the ladder as
#    the op sees it; body effect neglected, as in the paper, and then taken in: M2's current
#    gm2 / (1 + (gm2 + gmb2) R) for a unit change at its gate.
# 2. A copy of design/bmr/bmr.spice, written by this script, with M2's gates on a node of their
#    own (g2) and both g2 and vg brought out as ports: in the deck g2 follows vg through a 1 GH
#    inductor (the same operating point) and takes the ac through a 1 F capacitor, so the loop
#    is open at 10 Hz; A = v(vg) / v(g2) (positive feedback: the returned signal is in phase).
# Both at the given trim code, TRIM bits from the VDD node. Study decks only: their ideal
# elements never enter the schematic. Prints eq10, split and eq11; not a pass mark.
# One ngspice run each, one thread, in build/review/loop_gain/CORNER/.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
lassign [expr {$argc ? $argv : {tt_27 42}}] name code

set sizes [analysis::read_sizes [file join $root design bmr sizes.tcl]]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
set c [lindex $c 2]
set dir [file join $root build review loop_gain $name]
file mkdir $dir

# The schematic with M2's gates split onto g2; g2 and vg are new ports after TRIM5.
set net [analysis::read_text [file join $root design bmr bmr.spice] "schematic"]
set n [regsub -all -line {^(XM2_\d+ pc) vg } $net {\1 g2 } net]
set m2 [expr {[dict get $sizes K] * [dict get $sizes m1_fingers]}]
if {$n != $m2} { error "M2 has $n fingers in bmr.spice, not $m2" }
if {[regsub -line {^(\.subckt bmr .*TRIM5)$} $net {\1 g2 vg} net] != 1} { error "no .subckt bmr line" }
set f [open [file join $dir bmr_split.spice] w]
puts -nonewline $f $net
close $f

set gm {}
foreach {dev fingers} [list xm1 [dict get $sizes m1_fingers] \
                           xm2 [expr {[dict get $sizes K] * [dict get $sizes m1_fingers]}] \
                           xm3 [dict get $sizes mp_fingers] xm4 [dict get $sizes mp_fingers]] {
    set model [expr {$dev in {xm3 xm4} ? "pfet_01v8" : "nfet_01v8"}]
    set terms {}
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend terms "@m.xdut.${dev}_$i.msky130_fd_pr__$model\[gm\]"
    }
    append gm "let gm_$dev = [join $terms { + }]\n"
    if {$dev eq "xm2"} {
        append gm "let gmb_$dev = [string map {{[gm]} {[gmbs]}} [join $terms { + }]]\n"
    }
}
set ids {}
for {set i 1} {$i <= [dict get $sizes K] * [dict get $sizes m1_fingers]} {incr i} {
    lappend ids "@m.xdut.xm2_$i.msky130_fd_pr__nfet_01v8\[id\]"
}
set op [analysis::run_ngspice [file join $dir eq10] [analysis::bmr_deck "loop gain of bmr" $c \
    [file join $root design bmr bmr.spice] "Vdd vdd 0 1.8" $code "
op
$gm
let r = v(xdut.ns) / ([join $ids { + }])
let eq10 = gm_xm3 / (gm_xm4 * gm_xm1 * (1 / gm_xm2 + r))
let eq10_gmb = gm_xm3 / (gm_xm4 * gm_xm1) * gm_xm2 / (1 + (gm_xm2 + gmb_xm2) * r)
print eq10
print eq10_gmb
print r
"]]
set split [analysis::run_ngspice [file join $dir split] [analysis::bmr_deck "loop gain of bmr" $c \
    [file join $dir bmr_split.spice] "Vdd vdd 0 1.8" $code "
ac dec 1 10 10
let split = real(v(vgo) / v(g2))
print split
" "g2 vgo" "LBREAK g2 vgo 1e9\nCINJ g2 inj 1\nVINJ inj 0 dc 0 ac 1\n"]]
puts [format "%s code %d: loop gain by equation (10) %.3f (%.3f with M2's gmb), with M2's gate\
    split %.3f, equation (11) %.3f (R = %.1f kOhm)" $name $code [dict get $op eq10] \
    [dict get $op eq10_gmb] [dict get $split split] [analysis::loop_gain [dict get $sizes K]] \
    [expr {[dict get $op r] / 1e3}]]
