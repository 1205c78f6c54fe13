* switch_ron: on-resistance of a trim-ladder switch against its gate drive (second review, case 1)
*
* One nfet_01v8 (W = 1 um, L = 0.15 um) with its source at 0.2 V (about where the R ladder
* sits above VSS) and 1 mV across it, at ff and 125 C, its gate at 1.6, 1.8 and 2.0 V.
* A plain deck with the kit's library: ngspice -b benches/review/switch_ron.sp
* Prints ron_VG = ohms for each gate voltage.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
Vg g 0 1.8
Vs s 0 0.2
Vd d s 1m
X1 d g s 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
.control
set num_threads=1
foreach vg 1.6 1.8 2.0
  alter Vg dc = $vg
  op
  let ron = 1m / abs(i(Vd))
  echo ron_$vg = $&ron
end
.endc
.end
