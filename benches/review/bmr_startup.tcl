# A second simulation of the start-up, from a deck that shares none of the bench's includes
#   tclsh benches/review/bmr_startup.tcl [CORNER CODE ...]     (default tt_27 61 ss_rh_m40 45)
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root analysis analysis.tcl]
set pairs [expr {$argc ? $argv : {tt_27 61 ss_rh_m40 45}}]
set bits [dict get [analysis::read_sizes [file join $root design bmr sizes.tcl]] trim_bits]
set corners [analysis::read_corners [file join $root signoff bmr.limits.toml]]
foreach {name code} $pairs {
    set c [lsearch -inline -index 1 [lmap x $corners {list x [dict get $x name] $x}] $name]
    if {$c eq ""} { error "no corner $name in signoff/bmr.limits.toml" }
    set deck "start-up of bmr from the zero-current state\n"
    append deck [analysis::kit_header [lindex $c 2]]
    append deck ".include [file join $root design bmr bmr.spice]\n"
    append deck "Vdd vdd 0 dc 1.8 pwl(0 0 1u 1.8)\n"
    set trims {}
    for {set k 0} {$k < $bits} {incr k} { lappend trims trim$k }
    append deck "Xdut vdd 0 vref ibias [join $trims] bmr\n"
    append deck "XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1\n"
    for {set k 0} {$k < $bits} {incr k} {
        append deck "ETRIM$k trim$k 0 vdd 0 [expr {($code >> $k) & 1}]\n"
    }
    # No .nodeset: ngspice starts a `uic` transient from its values, not from 0 V. The op
    # needs the benches' nodedamping all the same, or a Newton step reaches the negative
    # resistance of res_xhigh_po far outside the supply (pg at -8.8 kV, Vref 0.66 V at tt_27).
    append deck ".option nodedamping rshunt=1e12\n"
    append deck {.control
set num_threads=1
tran 20n 61u uic
op
foreach net vref xdut.vg xdut.nc xdut.d1 xdut.d2 xdut.pg xdut.pc
  if v($net) < -0.05 or v($net) > 1.85
    echo "startup: $net off the supply band in the op"
    quit 1
  end
end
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
* The same by ngspice's measure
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
