* bmr: beta-multiplier voltage reference (Figure 1, section II, of "Process and Temperature
* Performance of a CMOS Beta-Multiplier Voltage Reference", Liu and Baker, with cascoded mirrors),
* written at device level from the sizes of design/bmr/sizes.tcl; tests/bmr.test holds every
* size here to that file. Devices one line a finger (m = 1), so that the kit's mismatch
* model draws each finger on its own.
*
* Ports: VDD VSS VREF IBIAS TRIM0 .. TRIM5.
*   M1 (diode, gate vg) and M2 = K x M1 with R in its source: the devices of the 1:4
*   split-source mirror of the primitive sweep; Vref = V(vg) behind an RC filter.
*   M3/M4 PMOS mirror with cascodes M3C/M4C, biased by themselves: M2's current flows from
*   M4C's drain (pg, the main gates) through RB to pc (the cascode gates, M2's drain), so the
*   cascode gates sit I RB below the main gates whatever the current, and no bias branch is
*   needed; a bias branch was tried first and held the cascodes off at -40 C (docs/bmr.md).
*   RB is one unit: with two, M2's drain had too little room at 1.6 V (the line study).
*   M6/M6C: the cascoded PMOS copy to IBIAS.
*   R: 29 fixed units and a 6-bit ladder of segments of 2^k units, each shorted by an nfet
*   while its TRIMk is high (Vref rises with the code); the ladder's LSB end on VSS.
*   Start-up: MSI, an nfet from VDD into vg, gated by x; x hangs on VDD through CS, one MiM
*   unit, and MSS, an nfet of M1's finger with its gate on vg, pulls it down. As VDD rises
*   from the zero-current state, CS carries x up with it and MSI feeds M1 until the core's
*   own current, copied by MSS, has drained x: in the core's slow early phase (tens of nA,
*   the PMOS cascodes starved) the injection lasts, where a gate on pc had let it fade once
*   M2 began to pull pc down. Once the core is on, x sits at VSS and MSI is off. No static
*   branch: in dc nothing lifts x above VSS, so an op has no start-up at all.

* One unit of R: res_xhigh_po W 2.85 um, L 1.06 um as the model takes it (body plus 0.16 um).
.subckt bmr_runit a b sub
XR a b sub sky130_fd_pr__res_xhigh_po W=2.85 L=1.06 m=1
.ends bmr_runit
* Segments of 2^k units in series.
.subckt bmr_rseg2 a b sub
X1 a m sub bmr_runit
X2 m b sub bmr_runit
.ends bmr_rseg2
.subckt bmr_rseg4 a b sub
X1 a m sub bmr_rseg2
X2 m b sub bmr_rseg2
.ends bmr_rseg4
.subckt bmr_rseg8 a b sub
X1 a m sub bmr_rseg4
X2 m b sub bmr_rseg4
.ends bmr_rseg8
.subckt bmr_rseg16 a b sub
X1 a m sub bmr_rseg8
X2 m b sub bmr_rseg8
.ends bmr_rseg16
.subckt bmr_rseg32 a b sub
X1 a m sub bmr_rseg16
X2 m b sub bmr_rseg16
.ends bmr_rseg32

* The ladder's shorting switch: nfet_01v8 W 5 um, L 0.15 um, eight fingers.
.subckt bmr_switch a g b sub
XS1 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS2 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS3 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS4 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS5 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS6 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS7 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS8 a g b sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
.ends bmr_switch

* One long unit of res_xhigh_po, W 0.69 um, L 20.16 um: the output filter's R and RB.
.subckt bmr_long_runit a b sub
XR a b sub sky130_fd_pr__res_xhigh_po W=0.69 L=20.16 m=1
.ends bmr_long_runit

.subckt bmr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* M1: nfet_01v8 W 1 um, L 4 um, 2 fingers; M2: K = 4 times, 8 fingers.
XM1_1 vg vg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM1_2 vg vg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_1 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_2 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_3 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_4 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_5 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_6 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_7 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_8 pc vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1

* PMOS mirror, pfet_01v8 W 4 um, L 2 um, 2 fingers each; cascodes W 4 um, L 1 um, 2 fingers.
XM3_1 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1
XM3_2 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1
XM3C_1 vg pc p3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3C_2 vg pc p3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM4_1 p4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1
XM4_2 p4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1
XM4C_1 pg pc p4 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM4C_2 pg pc p4 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1

* The cascoded copy to IBIAS, as M4 and M4C.
XM6_1 p6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1
XM6_2 p6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 m=1
XM6C_1 IBIAS pc p6 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM6C_2 IBIAS pc p6 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1

* The cascodes' own bias: RB, one unit of res_xhigh_po W 0.69 um, L 20.16 um.
XRB1 pg pc VSS bmr_long_runit

* R: the fixed units from M2's source, then the ladder from its MSB down to VSS.
XRF1 ns f1 VSS bmr_rseg16
XRF2 f1 f2 VSS bmr_rseg8
XRF3 f2 f3 VSS bmr_rseg4
XRF4 f3 r5 VSS bmr_runit
XR5 r5 r4 VSS bmr_rseg32
XS5 r5 TRIM5 r4 VSS bmr_switch
XR4 r4 r3 VSS bmr_rseg16
XS4 r4 TRIM4 r3 VSS bmr_switch
XR3 r3 r2 VSS bmr_rseg8
XS3 r3 TRIM3 r2 VSS bmr_switch
XR2 r2 r1 VSS bmr_rseg4
XS2 r2 TRIM2 r1 VSS bmr_switch
XR1 r1 r0 VSS bmr_rseg2
XS1 r1 TRIM1 r0 VSS bmr_switch
XR0 r0 VSS VSS bmr_runit
XS0 r0 TRIM0 VSS VSS bmr_switch

* Start-up: MSI, its sense MSS (M1's finger) and its coupling capacitor CS (one 10 x 10 um unit).
XMSI VDD x vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=1
XMSS x vg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XCS x VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1

* Output filter: five units in series from vg to VREF, and a 2 pF MiM of ten 10 x 10 um units.
XRQ1 vg q1 VSS bmr_long_runit
XRQ2 q1 q2 VSS bmr_long_runit
XRQ3 q2 q3 VSS bmr_long_runit
XRQ4 q3 q4 VSS bmr_long_runit
XRQ5 q4 VREF VSS bmr_long_runit
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC5 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC6 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC7 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC8 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC9 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
XC10 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends bmr
