# The reference's loop gain by equation (10) and with M2's gate split, beside equation (11)
#   tclsh benches/review/bmr_loop_gain.tcl [CORNER CODE ...]     (default tt_27 61)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set pairs [expr {$argc ? $argv : {tt_27 61}}]

set sizes [analysis::read_sizes [file join $root design bmr sizes.tcl]]
set m1 [expr {int([dict get $sizes m1_fingers])}]
set m2 [expr {int([dict get $sizes K] * $m1)}]
set mp [expr {int([dict get $sizes mp_fingers])}]
set bits [dict get $sizes trim_bits]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
set check [file join $root benches bmr op_check.inc]
set method [file join $root benches bmr op_method.inc]

# gm of each device, summed over its fingers
set gm ""
foreach {dev fingers} [list xm1 $m1 xm2 $m2 xm3 $mp xm4 $mp] {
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
for {set i 1} {$i <= $m2} {incr i} {
    lappend ids "@m.xdut.xm2_$i.msky130_fd_pr__nfet_01v8\[id\]"
}

# The schematic with M2's gates on g2, and g2 and vg brought out after the last TRIM port
set net [analysis::read_text [file join $root design bmr bmr.spice] "schematic"]
set n [regsub -all -line {^(XM2_\d+ d2) vg } $net {\1 g2 } net]
if {$n != $m2} { error "M2 has $n fingers in bmr.spice, not $m2" }
set last TRIM[expr {$bits - 1}]
if {[regsub -line "^(\\.subckt bmr .* $last)\$" $net {\1 g2 vg} net] != 1} {
    error "no .subckt bmr line ending in $last"
}

foreach {name code} $pairs {
    set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
    if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
    set c [lindex $c 2]
    set dir [file join $root build review loop_gain $name]
    file mkdir $dir
    set split_net [file join $dir bmr_split.spice]
    set f [open $split_net w]
    puts -nonewline $f $net
    close $f

    # Equation (10) of "Process and Temperature Performance of a CMOS Beta-Multiplier Voltage
    # Reference", section III, with gm3 and gm4 kept apart
    set op [analysis::run_ngspice [file join $dir eq10] [analysis::bmr_deck "loop gain of bmr" $c \
        [file join $root design bmr bmr.spice] "Vdd vdd 0 1.8" $code "
op
.include $check
$gm
let r = v(xdut.ns) / ([join $ids { + }])
let eq10 = gm_xm3 / (gm_xm4 * gm_xm1 * (1 / gm_xm2 + r))
let eq10_gmb = gm_xm3 / (gm_xm4 * gm_xm1) * gm_xm2 / (1 + (gm_xm2 + gmb_xm2) * r)
print eq10
print eq10_gmb
print r
"]]

    # g2 follows vg through 1 GH for the operating point and takes the ac through 1 F, so the
    # loop is open at 10 Hz. The ac solves its own op, so with the setting that solved the op.
    set split [analysis::run_ngspice [file join $dir split] [analysis::bmr_deck "loop gain of bmr" $c \
        $split_net "Vdd vdd 0 1.8" $code "
op
.include $check
.include $method
ac dec 1 10 10
let split = real(v(vgo) / v(g2))
print split
" "g2 vgo" "LBREAK g2 vgo 1e9\nCINJ g2 inj 1\nVINJ inj 0 dc 0 ac 1\n"]]

    puts [format "%-10s code %3d  eq10 %.3f  eq10_gmb %.3f  split %.3f  eq11 %.3f  R %.1f kOhm" \
        $name $code [dict get $op eq10] [dict get $op eq10_gmb] [dict get $split split] \
        [analysis::loop_gain [dict get $sizes K]] [expr {[dict get $op r] / 1e3}]]
}
