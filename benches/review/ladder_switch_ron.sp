* ladder_switch_ron: on-resistance of the reference's trim-ladder switch (design/bmr/bmr.spice)
*
* The switch as drawn: nfet_01v8, eight fingers of W = 5 um, L = 0.15 um, its source at 0.05 V
* (about where the ladder's lower segments sit above VSS) and 1 mV across it, at tt and 27 C, its
* gate at 1.8 and 1.6 V. A plain deck with the kit's library:
*   ngspice -b benches/review/ladder_switch_ron.sp
* Prints ron (gate at 1.8 V) and ron16 (gate at 1.6 V), in ohms.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
Vg g 0 1.8
Vs s 0 0.05
Vd d s 1m
X1 d g s 0 sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=8
.control
set num_threads=1
op
let ron = 1m / abs(i(Vd))
print ron
alter Vg dc=1.6
op
let ron16 = 1m / abs(i(Vd))
print ron16
.endc
.end
