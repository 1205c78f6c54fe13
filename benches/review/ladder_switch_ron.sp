* ladder_switch_ron: on-resistance of the reference's ladder switch beside one ladder unit
* ngspice -b benches/review/ladder_switch_ron.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* The switch as drawn, its source at VSS and 1 mV across it
Vg g 0 1.8
Vd d 0 1m
X1 d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
X2 d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1

* One ladder unit
Vu u 0 1m
XU u 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=9.85 m=1

.control
set num_threads=1
op
let ron = 1m / abs(i(Vd))
let r_unit = 1m / abs(i(Vu))
let ratio = ron / r_unit
print ron
print r_unit
print ratio
alter Vg dc=1.6
op
let ron16 = 1m / abs(i(Vd))
let ratio16 = ron16 / op1.r_unit
print ron16
print ratio16
.endc
.end
