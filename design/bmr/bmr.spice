* bmr: beta-multiplier voltage reference at device level, one line a finger (docs/bmr.md)

* Ladder unit, res_xhigh_po W 0.35 um, L 9.85 um as the model takes it (drawn body plus 0.16 um)
.subckt bmr_unit a b sub
XR a b sub sky130_fd_pr__res_xhigh_po W=0.35 L=9.85 m=1
.ends bmr_unit

* Chains of 2^k units
.subckt bmr_chain2 a b sub
X1 a m sub bmr_unit
X2 m b sub bmr_unit
.ends bmr_chain2
.subckt bmr_chain4 a b sub
X1 a m sub bmr_chain2
X2 m b sub bmr_chain2
.ends bmr_chain4
.subckt bmr_chain8 a b sub
X1 a m sub bmr_chain4
X2 m b sub bmr_chain4
.ends bmr_chain8
.subckt bmr_chain16 a b sub
X1 a m sub bmr_chain8
X2 m b sub bmr_chain8
.ends bmr_chain16
.subckt bmr_chain32 a b sub
X1 a m sub bmr_chain16
X2 m b sub bmr_chain16
.ends bmr_chain32
.subckt bmr_chain64 a b sub
X1 a m sub bmr_chain32
X2 m b sub bmr_chain32
.ends bmr_chain64

* Ladder switch, nfet_01v8 W 5 um, L 0.15 um, two fingers
.subckt bmr_switch d g s sub
XS1 d g s sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
XS2 d g s sub sky130_fd_pr__nfet_01v8 W=5 L=0.15 m=1
.ends bmr_switch

* Bias unit, res_xhigh_po W 0.69 um, L 12.16 um: RB, RBN and the filter's R
.subckt bmr_bias_unit a b sub
XR a b sub sky130_fd_pr__res_xhigh_po W=0.69 L=12.16 m=1
.ends bmr_bias_unit

.subckt bmr VDD VSS VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
* M1 and M2 = 4 x M1, nfet_01v8 W 1 um, L 4 um
XM1_1 d1 vg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM1_2 d1 vg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_1 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_2 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_3 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_4 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_5 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_6 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_7 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XM2_8 d2 vg ns VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1

* NMOS cascodes M1C and M2C, nfet_01v8 W 4 um, L 1 um, gates on nc
XM1C_1 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_2 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_3 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_4 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_5 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_6 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_7 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM1C_8 vg nc d1 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_1 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_2 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_3 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_4 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_5 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_6 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_7 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1
XM2C_8 pc nc d2 VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=1

* RBN from nc down to vg: M1's current lifts the NMOS cascode gates I RBN above vg
XRBN1 nc vg VSS bmr_bias_unit

* PMOS mirror M3, M4 and the IBIAS copy M6, pfet_01v8 W 4 um, L 1 um
XM3_1 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3_2 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3_3 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM3_4 p3 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM4_1 p4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM4_2 p4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM4_3 p4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM4_4 p4 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM6_1 p6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM6_2 p6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM6_3 p6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1
XM6_4 p6 pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 m=1

* PMOS cascodes, pfet_01v8 W 8 um, L 0.5 um, gates on pc
XM3C_1 nc pc p3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM3C_2 nc pc p3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM3C_3 nc pc p3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM3C_4 nc pc p3 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM4C_1 pg pc p4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM4C_2 pg pc p4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM4C_3 pg pc p4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM4C_4 pg pc p4 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM6C_1 IBIAS pc p6 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM6C_2 IBIAS pc p6 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM6C_3 IBIAS pc p6 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1
XM6C_4 IBIAS pc p6 VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 m=1

* RB from pg down to pc: M2's current sets the PMOS cascode gates I RB below the main gates
XRB1 pg pc VSS bmr_bias_unit

* R from ns to VSS: a fixed part of 51.2 LSB (a unit in series with four in parallel), and
* branch k of 2^(6-k) units, 2^k LSB, switched at its VSS end by TRIMk
XRF1 ns f VSS bmr_unit
XRF2 f VSS VSS bmr_unit
XRF3 f VSS VSS bmr_unit
XRF4 f VSS VSS bmr_unit
XRF5 f VSS VSS bmr_unit
XR6 ns b6 VSS bmr_unit
XS6 b6 TRIM6 VSS VSS bmr_switch
XR5 ns b5 VSS bmr_chain2
XS5 b5 TRIM5 VSS VSS bmr_switch
XR4 ns b4 VSS bmr_chain4
XS4 b4 TRIM4 VSS VSS bmr_switch
XR3 ns b3 VSS bmr_chain8
XS3 b3 TRIM3 VSS VSS bmr_switch
XR2 ns b2 VSS bmr_chain16
XS2 b2 TRIM2 VSS VSS bmr_switch
XR1 ns b1 VSS bmr_chain32
XS1 b1 TRIM1 VSS VSS bmr_switch
XR0 ns b0 VSS bmr_chain64
XS0 b0 TRIM0 VSS VSS bmr_switch

* Start-up: MSI feeds vg while x, carried up with VDD by CS, is high; MSS drains x once the
* core conducts. In dc nothing lifts x.
XMSI VDD x vg VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=1
XMSS x vg VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
XCS x VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1

* Output filter: eight bias units from vg to VREF, and 2 pF of ten 10 x 10 um MiM units
XRQ1 vg q1 VSS bmr_bias_unit
XRQ2 q1 q2 VSS bmr_bias_unit
XRQ3 q2 q3 VSS bmr_bias_unit
XRQ4 q3 q4 VSS bmr_bias_unit
XRQ5 q4 q5 VSS bmr_bias_unit
XRQ6 q5 q6 VSS bmr_bias_unit
XRQ7 q6 q7 VSS bmr_bias_unit
XRQ8 q7 VREF VSS bmr_bias_unit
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
