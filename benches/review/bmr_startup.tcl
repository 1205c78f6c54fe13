# A second simulation of the start-up figure beside the startup bench (benches/bmr/startup.sp),
# from a deck of its own that shares none of the bench's includes:
#   tclsh benches/review/bmr_startup.tcl [CORNER CODE ...]   (default tt_27 42 ss_rh_m40 35)
# For each corner of signoff/bmr.limits.toml named, at the given trim code (the code that the
# op bench's search keeps there): a transient from the zero-current state (every node at 0 V,
# `uic`, no nodeset) with VDD ramped 0 to 1.8 V in 1 us, 60 us long; then an op for the
# operating-point Vref. Prints t_settle_us as the specification defines it (the last time Vref
# lies outside 1 % of the op's Vref, minus the ramp), the same by ngspice's meas (the last time
# |Vref - Vop| crosses 1 % of Vop) as a check on the first, and i_end_ua, the supply current at
# the end. One ngspice run a corner, one thread, in build/review/startup/CORNER/. Not a
# sign-off bench; docs/bmr.md gives its figures beside the bench's.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set pairs [expr {$argc ? $argv : {tt_27 42 ss_rh_m40 35}}]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
foreach {name code} $pairs {
    set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
    if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
    set deck "start-up of bmr from the zero-current state\n"
    append deck [analysis::kit_header [lindex $c 2]]
    append deck ".include [file join $root design bmr bmr.spice]\n"
    append deck "Vdd vdd 0 dc 1.8 pwl(0 0 1u 1.8)\n"
    append deck "Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 bmr\n"
    append deck "XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1\n"
    for {set k 0} {$k < 6} {incr k} {
        append deck "ETRIM$k trim$k 0 vdd 0 [expr {($code >> $k) & 1}]\n"
    }
    # No .nodeset: ngspice starts a `uic` transient from its values, not from 0 V.
    append deck {.control
set num_threads=1
tran 20n 61u uic
op
let vop = v(vref)
setplot const
let vop_c = op1.vop
setplot tran1
let out = abs(v(vref) - vop_c) gt 0.01 * vop_c
let n = length(out)
let last = 0
let i = 0
while i < n
  if out[i] > 0
    let last = time[i]
  end
  let i = i + 1
end
let t_settle_us = (last - 1u) * 1e6
if t_settle_us < 0
  let t_settle_us = 0
end
let iv = -i(vdd)
let i_end_ua = iv[n - 1] * 1e6
let vref_op = vop_c
* The same figure by ngspice's own measure: the last time |Vref - Vop| crosses 1 % of Vop.
let dev = abs(v(vref) - vop_c)
let edge = 0.01 * vop_c
meas tran t_edge when dev=edge cross=last
let t_meas_us = (t_edge - 1u) * 1e6
print vref_op
print t_settle_us
print t_meas_us
print i_end_ua
echo ANALYSIS_DONE
.endc
.end
}
    set v [analysis::run_ngspice [file join $root build review startup $name] $deck]
    puts [format "%-10s code %2d  vref_op %.4f V  t_settle_us %.2f (by meas %.2f)  i_end_ua %.3f" \
        $name $code [dict get $v vref_op] [dict get $v t_settle_us] [dict get $v t_meas_us] \
        [dict get $v i_end_ua]]
}
