# The reference's schematic

design/bmr/bmr.spice is the beta-multiplier voltage reference at device level, written directly
(never generated from the layout procs) with only nfet_01v8, pfet_01v8, res_xhigh_po and
cap_mim_m3_1. Its sizes are those of design/bmr/sizes.tcl, and tests/bmr.test holds the two
equal. `signoff run signoff/bmr.toml` holds the schematic to every row at the fifteen locked
corners (the items ROW/schematic). There is no layout yet, so drc, lvs and pex have nothing to
judge, and every row stands on signoff/pending until it is met after extraction.

This note describes the circuit as it is after the core's redesign (issue 16), the figures of
the CI run of 50cc346, the review runs at the sf and fs crossings and the supply's ends, and what
was tried on the way.

## The circuit

M1 and M2 form the beta multiplier of Figure 1 of the paper. M2 is K = 4 times M1 and has R in
its source. A PMOS mirror forces equal currents in the two branches, and the loop settles where
M2's larger width makes up for the drop across R. Vref is V(vg), the gate of M1 and M2, so
Vref = VTH + sqrt(2 I / beta1) with I set by R alone.

Both mirrors are cascoded, and both bias their own cascodes. On the PMOS side M2's current flows
from the main gates pg through RB to the cascode gates pc, so pc sits I RB below pg at any
current. On the NMOS side M3C feeds nc, the gate of the NMOS cascodes M1C and M2C, and M1's
current flows from nc through RBN down to vg, which is M1C's drain and the gate of M1 and M2.
The NMOS cascodes hold the drains of M1 and M2 (d1 and d2) near I RBN + VGS1 - VGS1C above VSS
whatever VDD does, which is what keeps the line figure near 1 mV/V.

R is a conductance ladder. A fixed part of 51.2 LSB (one unit in series with four in parallel)
always conducts, and seven branches from ns to VSS add 2^k LSB each while TRIMk is high. Branch
k holds 2^(6-k) units in series with an nfet switch at its VSS end, where the switch has its full
gate drive. The conductance is G = (51.2 + code) LSB, and because Vref - VTH goes as 1/R, that
is as G, every code adds nearly the same step to Vref, which rises with the code.

The start-up is MSI, an nfet from VDD into vg, gated by a node x that CS (one 10 x 10 um MiM
unit) carries up with VDD and that MSS, a copy of M1's finger with its gate on vg, drains once
the core conducts. MSI feeds the core from the ramp until the core's own current has pulled x
down. Once the core is on, x sits at VSS and MSI is off. In dc nothing lifts x (CS is open and
MSS only pulls down), so every true operating point has x at VSS and no start-up current.

M6 and M6C copy M4's current to IBIAS. VREF is V(vg) behind eight bias units of res_xhigh_po
(38.4 kOhm each at tt_27, 307 kOhm in all) and ten 10 x 10 um MiM units (2 pF), a pole near
260 kHz. RB and RBN are one bias unit each.

| port | direction | what it is |
|---|---|---|
| VDD | supply | 1.6 to 2.0 V, 1.8 V nominal |
| VSS | supply | ground and substrate |
| VREF | output | V(vg) behind the RC filter, trimmed to 0.75 V, for MOS gates only |
| IBIAS | output | a cascoded copy of one branch's current, sunk by the user's nfet diode |
| TRIM0 to TRIM6 | input | the ladder's bits, VDD high, VSS low; TRIM6 is the MSB |

| devices | what | size (um) | fingers |
|---|---|---|---|
| M1, M2 | nfet_01v8 | W 1, L 4 | 2 and 8 |
| M1C, M2C | nfet_01v8 | W 4, L 1 | 8 each |
| M3, M4, M6 | pfet_01v8 | W 4, L 1 | 4 each |
| M3C, M4C, M6C | pfet_01v8 | W 8, L 0.5 | 4 each |
| RB, RBN | res_xhigh_po bias unit | W 0.69, L 12.16 | 1 each |
| filter R | res_xhigh_po bias unit | W 0.69, L 12.16 | 8 in series |
| ladder unit | res_xhigh_po | W 0.35, L 9.85 (72.4 kOhm at tt_27) | 132 in all |
| ladder switch | nfet_01v8 | W 5, L 0.15 | 2 a branch |
| MSI | nfet_01v8 | W 0.42, L 1 | 1 |
| MSS | nfet_01v8 | W 1, L 4 | 1 |
| CS, filter C | cap_mim_m3_1 | 10 x 10 | 1 and 10 |

A resistor's L is written as the kit's model takes it, the drawn body plus 0.16 um. The ladder
switch's on-resistance is 75.9 Ohm at a 1.8 V gate and 84.3 Ohm at 1.6 V, 0.10 % and 0.12 % of
a ladder unit (`ngspice -b benches/review/ladder_switch_ron.sp`, tt_27, run on 2026-12-26).

## Why the core was redesigned

The schematic before issue 16 had no NMOS cascodes. M2's drain was the PMOS diode node, which
follows VDD one for one, so the line figure reached 11.86 mV/V at ff_rh_125 and 12.8 to 22.9
mV/V at the four sf crossings, against a limit of 10. It met the trim_step row only because M2
ran out of headroom at the top codes and compressed them. Laying out that core would have
frozen a circuit that worked by accident.

Two things make the cascodes fit at 1.6 V. First, the NMOS cascodes bias themselves through RBN
with M1C's drain on vg (design review R20). With M1C's drain on nc, as a draft had it, RBN
carried no current, V(nc) - V(vg) was 0.1 uV and M1 and M2 sat in triode. Second, the PMOS side
sets pc alone, so M2's column VSD4 + VSG4C + VDS2C + VDS2 + V(ns) must fit within 1.6 V at the
corner of most PMOS gate drive (design review R19). Short PMOS mains (W 4 um, L 1 um) and wide
cascodes (W 8 um, L 0.5 um) give it room.

The headroom table gives every device's VDS - VDSAT at 1.6 V, trimmed at 1.8 V, at the fifteen
corners and the eight sf and fs crossings. benches/review/headroom.sp prints the least margin of
each group's fingers, and benches/review/bmr_headroom.tcl makes the table from its logs, names
the least margin and flags a corner where V(nc) lies within 1 mV of V(vg). On a clean clone of
19ccd1b:

    signoff sim benches/review/crossings.toml headroom --corner $L,$X --samples 0 --schematic -j 4
    tclsh benches/review/bmr_headroom.tcl build/signoff/crossings.sim.headroom/spec/headroom

with L the fifteen corners of the lock and X the eight crossings, as in the section on the
crossings below. The figures equal those of the same run on the tree of 4891eb6. In mV:

| Corner | M1 | M2 | M1C | M2C | M3 | M4 | M6 | M3C | M4C | M6C | V(nc) - V(vg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 60.77 | 47.31 | 518.03 | 200.49 | 50.64 | 52.23 | 50.64 | 635.98 | 954.09 | 635.98 | 59.29 |
| tt_27 | 63.82 | 54.88 | 451.31 | 211.87 | 70.39 | 71.75 | 70.40 | 562.53 | 802.17 | 563.45 | 81.15 |
| tt_125 | 67.13 | 62.31 | 361.87 | 246.65 | 89.77 | 90.53 | 89.62 | 477.23 | 592.52 | 473.49 | 104.81 |
| ss_rh_m40 | 61.66 | 46.92 | 531.66 | 224.97 | 45.84 | 47.35 | 45.83 | 657.40 | 964.60 | 654.53 | 49.88 |
| ss_rh_27 | 66.22 | 55.81 | 465.03 | 237.66 | 65.50 | 66.77 | 65.50 | 585.31 | 812.89 | 584.99 | 71.96 |
| ss_rh_125 | 72.43 | 66.08 | 374.16 | 268.82 | 85.39 | 86.08 | 85.09 | 497.67 | 603.07 | 496.11 | 97.71 |
| ss_rl_m40 | 51.07 | 36.53 | 542.38 | 247.94 | 35.71 | 37.13 | 35.64 | 680.20 | 975.14 | 664.70 | 36.85 |
| ss_rl_27 | 50.87 | 40.69 | 480.57 | 271.21 | 50.87 | 52.01 | 50.76 | 618.41 | 827.97 | 599.89 | 53.12 |
| ss_rl_125 | 51.51 | 45.43 | 395.35 | 315.18 | 65.52 | 66.02 | 65.32 | 543.19 | 623.40 | 516.77 | 71.94 |
| ff_rh_m40 | 78.32 | 65.49 | 485.37 | 137.14 | 73.19 | 74.98 | 73.33 | 574.95 | 923.90 | 598.87 | 90.72 |
| ff_rh_27 | 85.18 | 76.75 | 413.34 | 136.81 | 97.45 | 99.05 | 97.63 | 490.41 | 767.39 | 519.53 | 118.25 |
| ff_rh_125 | 90.64 | 86.39 | 320.31 | 164.91 | 120.67 | 121.75 | 120.41 | 398.03 | 553.61 | 425.30 | 145.76 |
| ff_rl_m40 | 58.78 | 46.33 | 505.05 | 180.43 | 54.30 | 55.94 | 54.31 | 617.94 | 943.15 | 618.64 | 66.68 |
| ff_rl_27 | 59.72 | 51.77 | 439.10 | 192.78 | 73.06 | 74.45 | 73.05 | 545.67 | 792.27 | 544.69 | 87.14 |
| ff_rl_125 | 58.91 | 55.14 | 352.40 | 236.64 | 90.44 | 91.21 | 90.11 | 468.47 | 584.30 | 458.42 | 106.62 |
| sf_rh_m40 | 82.72 | 69.07 | 468.81 | 47.68 | 71.98 | 74.13 | 72.14 | 560.69 | 983.45 | 589.30 | 101.47 |
| sf_rh_125 | 93.29 | 88.21 | 305.10 | 80.54 | 116.64 | 118.20 | 116.84 | 390.54 | 615.81 | 417.78 | 153.29 |
| sf_rl_m40 | 60.76 | 48.16 | 490.92 | 96.22 | 50.89 | 52.85 | 50.90 | 609.28 | 1004.93 | 611.89 | 74.41 |
| sf_rl_125 | 60.08 | 56.05 | 338.75 | 154.13 | 85.09 | 86.30 | 84.73 | 463.16 | 648.01 | 451.70 | 112.56 |
| fs_rh_m40 | 60.75 | 45.20 | 544.09 | 307.64 | 49.41 | 50.62 | 49.39 | 663.73 | 900.53 | 658.63 | 42.89 |
| fs_rh_125 | 71.12 | 64.16 | 387.88 | 353.00 | 89.59 | 89.82 | 89.79 | 504.57 | 539.35 | 502.25 | 90.81 |
| fs_rl_m40 | 51.69 | 36.33 | 553.25 | 327.74 | 40.99 | 42.12 | 40.91 | 683.36 | 909.19 | 667.38 | 31.64 |
| fs_rl_125 | 51.76 | 45.01 | 407.54 | 395.18 | 71.22 | 71.30 | 71.18 | 545.94 | 558.25 | 520.81 | 67.13 |

The script names M6 at ss_rl_m40 as the least, 35.64 mV, against its bound of 30 mV, so every
device is at least 35 mV into saturation everywhere. By group:

| group | least margin (mV) | where |
|---|---|---|
| M1 | 50.9 | ss_rl_27 |
| M2 | 36.3 | fs_rl_m40 |
| M1C | 305.1 | sf_rh_125 |
| M2C | 47.7 | sf_rh_m40 |
| M3 | 35.7 | ss_rl_m40 |
| M4 | 37.1 | ss_rl_m40 |
| M6 | 35.6 | ss_rl_m40 |
| M3C | 390.5 | sf_rh_125 |
| M4C | 539.4 | fs_rh_125 |
| M6C | 417.8 | sf_rh_125 |

M2 has the least margin at 19 of the 23 corners. M2C, the device that R19 was about, keeps
47.7 mV at sf_rh_m40, where the PMOS gate drive is largest. V(nc) - V(vg) runs from 31.6 mV
(fs_rl_m40) to 153.3 mV (sf_rh_125), so M1C never acts as a diode. tests/headroom.test holds the
script to logs written in tests/cases/, with a margin just past and just inside 30 mV.

The table leaves out the transistors that are not meant to saturate. The ladder's switches are
on in triode or off, MSI is off once the core runs, and MSS holds x at VSS in triode. The check
of every op holds x within 50 mV of VSS.

**A second look at two devices.** headroom.sp also prints the VDS of M6's and M2's first
fingers from the node voltages beside the device's own figure, and VDSAT beside VGS - VTH. On a
clean clone of 660c3e2:

    signoff sim benches/review/crossings.toml headroom --corner ss_rl_m40,sf_rh_m40,tt_27 --samples 0 --schematic -j 3

| corner | device | VDS from the nodes (mV) | VDS of the device (mV) | VDSAT (mV) | VGS - VTH (mV) | VDSAT / UT |
|---|---|---|---|---|---|---|
| ss_rl_m40 | M6 | 91.48 | 91.45 | 55.82 | -18.9 | 2.78 |
| ss_rl_m40 | M2 | 107.13 | 107.10 | 70.57 | 40.5 | 3.51 |
| sf_rh_m40 | M6 | 140.99 | 140.92 | 68.78 | 12.6 | 3.42 |
| sf_rh_m40 | M2 | 158.56 | 158.51 | 89.44 | 71.8 | 4.45 |
| tt_27 | M6 | 149.54 | 149.48 | 79.08 | -4.4 | 3.06 |
| tt_27 | M2 | 160.58 | 160.54 | 105.67 | 93.0 | 4.09 |

The two VDS figures agree within 0.07 mV, so the table reads each device's terminals with the
right sign (a pfet's VSD as positive), and the two rows of ss_rl_m40 give the table's 35.64 and
36.53 mV. At a few microamps these devices are in weak or moderate inversion, where VGS - VTH
no longer gives VDSAT. The model puts it at 2.8 to 4.5 thermal voltages UT (kT/q, 20.1 mV
at -40 C and 25.9 mV at 27 C), about where the rule of thumb for weak inversion asks 3 to 5.
Judged by 4 UT instead, M6 at ss_rl_m40 keeps 11 mV rather than 35.6 mV. Its VSD of 91.5 mV is
4.6 UT, where a current in weak inversion lies within 1.1 % of its saturated value, and M3 and
M4, the other devices of its mirror, sit within 1.5 mV of its margin, so the copy's ratio loses
less than that.

## The trim ladder

With every device in saturation the core follows the beta-multiplier law at every code, and Vref
- VTH goes as 1/R. A uniform series ladder then steps most at its low-R end, roughly as 1/R^2.
On a core with room for every device, the old schematic's 6-bit series ladder stepped up to 17.9
mV there (hints, item 14). A conductance ladder turns this round. Its conductance rises by one
LSB a code, so Vref - VTH rises by nearly the same amount at every code.

Four ladders were tried on the new core, each with trim_mc (30 mismatch samples at each of the
fifteen corners) on a scratch tree of its own, the core unchanged:

| ladder | largest step (mV) | trim_mc | kept |
|---|---|---|---|
| 7-bit series (35 fixed units of W 2.85, L 1.06 um, the LSB half a unit) | 8.42 | 3 sigma up to 5.96 mV; at ff_rh one sample needed a code past the top and read -9.73 mV | no |
| 6-bit conductance, fixed part 40 LSB | 5.82 | the range fell short at ff_rh under mismatch, samples down to -12.6 mV | no |
| 6-bit conductance, fixed part 26.7 LSB | 7.17 | errors up to 6.6 mV at the MSB carry, 3 sigma up to 4.97 mV | no |
| 7-bit conductance, fixed part 51.2 LSB | 3.73 | 3 sigma up to 2.65 mV, none void | yes |

The series ladder ran out of codes at ff_rh under mismatch. Of the 6-bit conductance ladders,
the one with the larger fixed part lacked range at ff_rh, and the other lost up to 6.6 mV at
the MSB carry. The 7-bit ladder halves the LSB and keeps 20 codes or more to spare at each end,
and under mismatch its trimmed error is the least of the four. Its MSB branch is one unit and
its LSB branch 64 in series, 132 units of W 0.35 um, L 9.85 um in all.

With G = (51.2 + code) LSB the trimmed codes run from 20 (ss_rl_m40) to 101 (ff_rh_27) of 0 to
127, leaving 20 codes below and 26 above. The largest step over every code is 3.73 mV
(ss_rl_125), against the row's 10 mV and the plan's aim of 6 mV.

## Figures on the schematic

The CI run of 50cc346 (`HOME=$(mktemp -d) bash .ci/run` on a fresh clone) gives every row at
every corner. The trimmed code is the one nearest the target in the trim bench, Vref at code 64
is op's vref_mid_mv beside the hand analysis's (docs/analysis.md), tc runs at the 27 C corners
only, as its row says, and i_end is the supply current at the end of the start-up run past a
1 us ramp.

| corner | itotal (uA) | trimmed code | vref_err (mV) | largest step (mV) | line (mV/V) | PSRR at 1 MHz (dB) | tc (ppm/C) | t_settle, 1 us / 1 ms ramp (us) | i_end, 1 us ramp (uA) | Vref at code 64, schematic / hand analysis (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 4.65 | 54 | -0.04 | 1.36 | 0.94 | 46.8 | - | 5.22 / 0.00 | 4.64 | 761.2 / 744.7 |
| tt_27 | 6.36 | 61 | +0.39 | 1.73 | 0.83 | 46.8 | 68.9 | 4.97 / 0.00 | 6.37 | 754.8 / 740.1 |
| tt_125 | 8.22 | 60 | +0.96 | 2.83 | 0.86 | 46.5 | - | 4.49 / 0.00 | 8.22 | 759.1 / 745.1 |
| ss_rh_m40 | 3.40 | 45 | -0.16 | 1.30 | 1.01 | 47.7 | - | 7.02 / 0.00 | 3.41 | 769.8 / 751.8 |
| ss_rh_27 | 4.91 | 56 | -0.50 | 1.57 | 0.84 | 48.0 | 139.0 | 6.80 / 0.00 | 4.91 | 760.2 / 743.6 |
| ss_rh_125 | 6.66 | 59 | -0.00 | 2.42 | 0.81 | 47.9 | - | 6.39 / 0.00 | 6.67 | 759.0 / 742.8 |
| ss_rl_m40 | 3.41 | 20 | +0.18 | 1.57 | 1.38 | 43.9 | - | 4.32 / 0.00 | 3.41 | 813.0 / 800.7 |
| ss_rl_27 | 4.90 | 28 | -0.10 | 2.31 | 1.19 | 44.1 | 135.1 | 3.92 / 0.00 | 4.89 | 817.6 / 807.4 |
| ss_rl_125 | 6.64 | 30 | +0.29 | 3.73 | 1.13 | 44.0 | - | 3.63 / 0.00 | 6.65 | 841.0 / 828.8 |
| ff_rh_m40 | 6.18 | 97 | -0.42 | 1.22 | 0.67 | 49.6 | - | 6.60 / 0.00 | 6.19 | 719.0 / 699.3 |
| ff_rh_27 | 8.06 | 101 | +0.36 | 1.47 | 0.63 | 49.4 | 84.1 | 6.77 / 0.00 | 8.07 | 705.8 / 686.6 |
| ff_rh_125 | 9.94 | 95 | +0.29 | 1.95 | 0.72 | 48.9 | - | 5.30 / 0.00 | 9.93 | 699.2 / 679.5 |
| ff_rl_m40 | 6.15 | 58 | -0.34 | 1.45 | 1.04 | 45.6 | - | 3.62 / 0.00 | 6.15 | 757.2 / 742.9 |
| ff_rl_27 | 8.04 | 61 | +0.75 | 2.02 | 0.92 | 45.4 | 88.7 | 3.41 / 0.00 | 8.01 | 755.7 / 743.6 |
| ff_rl_125 | 9.84 | 56 | -0.17 | 3.30 | 0.99 | 45.0 | - | 3.14 / 0.00 | 9.82 | 768.8 / 756.9 |

Every row is met at every corner.

| row | limit | worst | where |
|---|---|---|---|
| itotal | 1 to 20 uA | 3.40 and 9.94 uA | ss_rh_m40, ff_rh_125 |
| vref_err | -10 to 10 mV | -0.50 and +0.96 mV | ss_rh_27, tt_125 |
| trim_step | at most 10 mV | 3.73 mV | ss_rl_125 |
| line | at most 10 mV/V | 1.38 mV/V | ss_rl_m40 |
| psrr | at least 30 dB | 43.9 dB | ss_rl_m40 |
| tc | at most 1000 ppm/C | 139.0 ppm/C | ss_rh_27 |
| startup | at most 10 us | 7.02 us | ss_rh_m40, 1 us ramp |
| startup_current | at least 1 uA | 3.40 uA | ss_rh_m40, 1 ms ramp |
| vref_err_mc | -10 to 10 mV, mean and 3 sigma | -2.49 and +2.65 mV | ss_rl_125 |
| vref_sigma (stretch) | none | 8.28 mV | tt_27, 40 samples of Vref at code 64 |

vref_err is read at the code that the search finds at each corner, its own temperature included.
A code found at 27 C and held follows the tc row instead, so at -40 and 125 C it can lie further
from the target than the 10 mV of the vref_err row. At ss_rl_27 the search keeps code 28, which
gives 761.7 mV at -40 C, 11.7 mV above the target (`signoff sim signoff/bmr.toml tc --corner
ss_rl_27 --schematic` on a scratch copy of 475a50a whose tc sweep prints each point).

The supply current follows the hand analysis, which predicted 3.53 to 10.16 uA. The line figure
is worst where the trimmed code is lowest (ss_rl), and the largest steps sit at the hot ss_rl and
ff_rl corners, where beta1 is least and the unit low. The least of the corners' largest steps is
1.22 mV. The untrimmed Vref at code 64 lies 10 to 20 mV above the
hand analysis's. PSRR at 10 kHz is 57.4 dB at least and at 100 kHz 49.8 dB at least
(both at ss_rl_m40), printed by the bench for the datasheet and judged by no row. The supply
current at the end of each start-up run equals the op's within 0.03 uA.

## Trim under mismatch

benches/bmr/trim_mc.sp runs the shared search on one mismatch sample a run and prints the kept
code's Vref minus vtarget. signoff draws 30 samples at each of the fifteen corners (450 runs)
and judges mean - 3 sigma and mean + 3 sigma. In the CI run of 50cc346 every run solved, none
void:

| corner | errors (mV) | mean (mV) | sigma (mV) | mean - 3 sigma, mean + 3 sigma (mV) |
|---|---|---|---|---|
| tt_m40 | -0.52 to +0.51 | -0.09 | 0.28 | -0.94, +0.75 |
| tt_27 | -2.62 to +1.62 | -0.07 | 0.77 | -2.38, +2.25 |
| tt_125 | -1.92 to +0.88 | -0.12 | 0.72 | -2.28, +2.05 |
| ss_rh_m40 | -0.51 to +0.45 | -0.03 | 0.29 | -0.91, +0.84 |
| ss_rh_27 | -0.65 to +0.64 | -0.00 | 0.44 | -1.31, +1.31 |
| ss_rh_125 | -1.29 to +0.80 | -0.13 | 0.60 | -1.93, +1.67 |
| ss_rl_m40 | -0.76 to +0.73 | -0.07 | 0.41 | -1.29, +1.15 |
| ss_rl_27 | -0.92 to +0.80 | +0.07 | 0.54 | -1.53, +1.68 |
| ss_rl_125 | -1.17 to +1.73 | +0.08 | 0.86 | -2.49, +2.65 |
| ff_rh_m40 | -0.54 to +0.46 | +0.03 | 0.28 | -0.81, +0.87 |
| ff_rh_27 | -0.77 to +1.15 | +0.01 | 0.43 | -1.27, +1.29 |
| ff_rh_125 | -0.72 to +0.85 | +0.00 | 0.50 | -1.50, +1.51 |
| ff_rl_m40 | -2.03 to +0.61 | -0.07 | 0.50 | -1.56, +1.42 |
| ff_rl_27 | -1.75 to +2.13 | -0.05 | 0.73 | -2.23, +2.12 |
| ff_rl_125 | -1.21 to +1.15 | -0.08 | 0.81 | -2.49, +2.34 |

The largest sigma is 0.86 mV (ss_rl_125), and mean +/- 3 sigma lies within -2.49
and +2.65 mV at every corner, against +/- 10 mV. tests/trim_search.test runs the bench's own
lines on two stand-ins, one kept code above the target and one below (+1.1875 and -0.3438 mV,
worked out in the test).

## At the crossings and the supply's ends

The specification's corners hold tt, ss and ff at 1.8 V. The kit also has sf and fs, and the
supply may lie anywhere from 1.6 to 2.0 V, so the reference was run once more, outside CI, at
the eight sf and fs crossings (-40 and 125 C, resistors high and low) and at 1.6 and 2.0 V at
ss_rh_m40 and ff_rl_125. benches/review/crossings.toml includes the lock and adds these twelve
corners. The project's own benches ran there on a clean clone of 19ccd1b, four at a time:

    X=sf_rh_m40,sf_rh_125,sf_rl_m40,sf_rl_125,fs_rh_m40,fs_rh_125,fs_rl_m40,fs_rl_125
    S=ss_rh_m40_1v6,ss_rh_m40_2v0,ff_rl_125_1v6,ff_rl_125_2v0
    signoff sim benches/review/crossings.toml op --corner $X,$S --samples 0 --schematic -j 4
    signoff sim benches/review/crossings.toml startup --corner $X,$S --schematic -j 4
    signoff sim benches/review/crossings.toml line --corner $X --samples 0 --schematic -j 4
    signoff sim benches/review/crossings.toml trim --corner $X --samples 0 --schematic -j 4
    signoff sim benches/review/crossings.toml psrr --corner $X --samples 0 --schematic -j 4

At 1.6 and 2.0 V the search trims at 1.8 V first, as the specification's "trimmed" says, so the
Vref column there is the trimmed reference at the other supply. On 19ccd1b op.sp and startup.sp
did this themselves. Once the search took it over, op and startup at the four supply corners,
rerun on a clean clone of 660c3e2, read every figure of the table again.

| corner | VDD (V) | trimmed code | Vref at VDD (mV) | itotal (uA) | vref_err (mV) | largest step (mV) | line (mV/V) | PSRR at 1 MHz (dB) | t_settle, 1 us / 1 ms ramp (us) | i_end, 1 us ramp (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_rh_m40 | 1.8 | 104 | 749.95 | 6.92 | -0.05 | 1.26 | 0.79 | 49.4 | 6.59 / 0.00 | 6.91 |
| sf_rh_125 | 1.8 | 96 | 750.53 | 10.45 | +0.53 | 2.14 | 0.85 | 48.5 | 5.21 / 0.00 | 10.46 |
| sf_rl_m40 | 1.8 | 63 | 749.84 | 6.87 | -0.16 | 1.51 | 1.17 | 45.5 | 3.62 / 0.00 | 6.87 |
| sf_rl_125 | 1.8 | 57 | 750.62 | 10.39 | +0.62 | 3.40 | 1.15 | 44.8 | 3.15 / 0.00 | 10.39 |
| fs_rh_m40 | 1.8 | 37 | 750.32 | 2.93 | +0.32 | 1.26 | 0.79 | 47.6 | 7.12 / 0.00 | 2.92 |
| fs_rh_125 | 1.8 | 56 | 749.32 | 6.19 | -0.68 | 2.21 | 0.70 | 48.0 | 6.48 / 0.00 | 6.20 |
| fs_rl_m40 | 1.8 | 14 | 750.50 | 2.92 | +0.50 | 1.51 | 1.04 | 43.7 | 4.42 / 0.00 | 2.92 |
| fs_rl_125 | 1.8 | 28 | 750.03 | 6.19 | +0.03 | 3.63 | 0.95 | 44.1 | 3.62 / 0.00 | 6.20 |
| ss_rh_m40_1v6 | 1.6 | 45 | 749.64 | 3.40 | - | - | - | - | 7.32 / 0.00 | 3.40 |
| ss_rh_m40_2v0 | 2.0 | 45 | 750.05 | 3.41 | - | - | - | - | 7.02 / 0.00 | 3.42 |
| ff_rl_125_1v6 | 1.6 | 56 | 749.61 | 9.82 | - | - | - | - | 3.40 / 0.00 | 9.84 |
| ff_rl_125_2v0 | 2.0 | 56 | 750.01 | 9.85 | - | - | - | - | 3.09 / 0.00 | 9.85 |

Every row is met at every crossing and at both ends of the supply.

| row | limit | worst here | where | worst at the locked corners |
|---|---|---|---|---|
| itotal | 1 to 20 uA | 2.92 and 10.45 uA | fs_rl_m40, sf_rh_125 | 3.40 and 9.94 uA |
| vref_err | -10 to 10 mV | -0.68 and +0.62 mV | fs_rh_125, sf_rl_125 | -0.50 and +0.96 mV |
| trim_step | at most 10 mV | 3.63 mV | fs_rl_125 | 3.73 mV |
| line | at most 10 mV/V | 1.17 mV/V | sf_rl_m40 | 1.38 mV/V |
| psrr | at least 30 dB | 43.7 dB | fs_rl_m40 | 43.9 dB |
| startup | at most 10 us | 7.32 us | ss_rh_m40 at 1.6 V, 1 us ramp | 7.02 us |
| startup_current | at least 1 uA | 2.92 uA | fs_rl_m40, 1 us ramp | 3.40 uA |

The slowest start-up is at the low end of the supply, 0.30 us slower than at 1.8 V. Trimmed at
1.8 V, Vref moves by 0.41 mV at ss_rh_m40 and 0.40 mV at ff_rl_125 from 1.6 to 2.0 V, as the
line figures of those corners predict.

The trim codes spread wider than at the locked corners: 14 at fs_rl_m40 and 104 at sf_rh_m40,
against 20 to 101. The search under mismatch was therefore run at those two crossings too, 30
samples each, with the trim_mc bench added to the configuration, on the same clone:

    signoff sim benches/review/crossings.toml trim_mc --corner fs_rl_m40,sf_rh_m40 --samples 30 --schematic -j 4

Mean +/- 3 sigma lies within -1.33 and +1.36 mV at fs_rl_m40 and within -2.12 and +1.96 mV at
sf_rh_m40, inside the row's 10 mV. The samples' codes run from 5 to 26 at fs_rl_m40 and from 88
to 127 at sf_rh_m40, where one sample of the 30 needs more than the top code and keeps code 127,
3.31 mV under the target. At these crossings the ladder's range is nearly used up. At the
specification's corners at least 20 codes are left at each end, and no row is missed here, so
the range was not widened.

The first run of the trim bench at fs_rh_m40 voided at code 115, where the op check's last retry
ended below VSS. The circuit works there, and the retry was mended (the section on solving the
operating point). After the mend, every bench reads every crossing.

## The line study

The trial outside the project read 10.5 to 11.4 mV/V at ff 125 C and sf 27 C (hints, item 10).
The schematic as first signed off (RB of two long units, PMOS mains 2 um wide, no NMOS
cascodes) read far more, up to 126.5 mV/V at ff_rh_125 with 12 corners over the limit
(`signoff sim signoff/bmr.toml line --schematic` on that tree).

**Which device.** benches/review/bmr_line_study.tcl runs one variant of the schematic a line at
the worst corner, each changing one thing, at the code that the line bench keeps and at the
variant's own trimmed code. On the schematic before the redesign, at ff_rh_125:

| variant | what it changes | at code 53 (mV/V) | trimmed (code: mV/V) |
|---|---|---|---|
| base | nothing | 11.64 | 53: 11.64 |
| no_startup | MSI removed: the start-up's leakage | 11.64 | 53: 11.64 |
| trim_fixed | high TRIM bits on a fixed 1.8 V: the switches' Ron | 11.33 | 53: 11.33 |
| m2_held | M2's drains held at 0.35 V, its current copied into pc (ideal, study only) | 0.50 | 53: 0.50 |
| rb_two | RB of two long units, as first drawn | 68.02 | 54: 80.21 |
| pmos_w2 | PMOS mains 2 um wide, as first drawn | 18.16 | 53: 18.16 |
| m12_l8 | M1 and M2 W 2 um, L 8 um | 10.62 | 54: 13.47 |
| casc_vg | an nfet cascode on M2, its gate on vg | 6.78 | 63: 12.68 |
| casc_bias | the same cascode on a bias branch of its own | 302.85 | 60: 310.47 |

M2's drain set the line sensitivity. Held still, the figure fell from 11.64 to 0.50 mV/V. The
start-up did not leak and the switches' Ron gave 0.3 mV/V.

**Attempts before the redesign**, each judged at all fifteen corners where it got that far:

1. RB of one long unit in place of two: at ff_rh_125 from 126.5 to 18.1 mV/V.
2. With 1, the PMOS mains 4 um wide in place of 2: worst 11.95 mV/V at ff_rh_125. With the
   ladder adjusted to it, 11.86 mV/V at ff_rh_125 and 10.06 at ff_rh_27.
3. M1 and M2 four times the area at the same W/L (L 8 um): 13.47 mV/V trimmed at ff_rh_125.
4. An nfet cascode on M2 with its gate on vg: 12.68 mV/V trimmed. vg leaves M2 too little
   drain voltage at the hot corners and the cascode too little at the cold ones.
5. The cascode on a bias branch of its own: the core no longer reached a physical operating
   point at 1.6 V (310 mV/V).

From these the study concluded that there is no room at 1.6 V for a cascode under PMOS gates
that need 1.1 V or more at -40 C. **That conclusion was wrong.** Attempts 4 and 5 biased the
cascode from outside the loop. A cascode that biases itself from M1's own current (RBN), with
the PMOS side sized so that pc leaves M2's column room, fits at every corner and crossing, as
the headroom table above shows. It is the sixth attempt, and it is kept:

6. NMOS cascodes M1C and M2C self-biased through RBN, PMOS mains W 4 um, L 1 um and cascodes
   W 8 um, L 0.5 um (issue 16): 0.63 to 1.38 mV/V at the fifteen corners, the worst at
   ss_rl_m40 (the CI run of 50cc346), and 0.70 to 1.17 mV/V at the eight sf and fs crossings
   (the crossings run on a clean clone of 19ccd1b, in the section on the crossings).

The same study on the new circuit (`tclsh benches/review/bmr_line_study.tcl ff_rh_125 95` on
the tree of 4891eb6) shows which part now sets the figure:

| variant | what it changes | at code 95 (mV/V) | trimmed (code: mV/V) |
|---|---|---|---|
| base | nothing | 0.716 | 95: 0.716 |
| no_startup | MSI removed | 0.716 | 95: 0.716 |
| trim_fixed | high TRIM bits on a fixed 1.8 V | 0.654 | 95: 0.654 |
| no_ncascode | M1C, M2C and RBN removed, M1 a diode again and M2's drain on pc | 6.549 | 98: 6.953 |
| pmos_as_before | PMOS mains W 4, L 2 um and cascodes W 4, L 1 um, two fingers each, as before the redesign | 1.512 | 95: 1.512 |

The NMOS cascodes take the figure down by a factor of about nine, and the resized PMOS side
halves what is left. The switches' Ron now gives 0.06 mV/V. The line row is met with a
margin of about seven.

**A second simulation** (benches/review/bmr_line_psrr_check.tcl at tt_27, beside the logs of the
CI run of abac847): a supply ramped from 1.6 to 2.0 V in 2 ms gives 0.833 mV/V from its flat
ends against line.sp's 0.827 (within 0.1 mV/V), and a transient with a 10 mV, 1 MHz ripple on
the supply gives 46.81 dB against psrr.sp's .ac figure of 46.81 dB (within 2 dB). On a clean
clone of 660c3e2, after `signoff sim signoff/bmr.toml line` and `psrr` at tt_27, `tclsh
benches/review/bmr_line_psrr_check.tcl --sim tt_27` gives the same figures. A .dc sweep of the
supply, which this check used before, no longer serves. Under signoff's compatibility mode every
point of a .dc sweep of this circuit went to source stepping as if solved afresh (scratch runs
with and without the mode), and one point at tt_27 left pg off its band.

## Solving the operating point

Every bench but startup begins with ops, and the beta multiplier has more than one dc solution.
The benches therefore guide the solver and check every op they use.

**Solver guides** (benches/bmr/dut.inc). The kit's res_xhigh_po body is a behavioural resistor
whose resistance falls to zero at a few volts across a unit and turns negative beyond. A free
Newton step far outside the supply can then run a ladder node to 1e167 V, where the kit's
expression overflows and ngspice prints "out of range for ^", which voids a run under signoff.
That voided 5 of the 450 trim_mc runs of the old schematic (hints, item 13). `.option
nodedamping` scales down any Newton step that would move a node by more than 10 V, and no run of
the CI run of 50cc346 printed an error. A direct Newton step that has not converged in 40
iterations rarely does, so `itl1=40 gminsteps=0` sends it to source stepping, which finds the
point in about half the time that gmin stepping takes. The nodeset names vg, nc, d1 and d2
only. No planted fault merges any of them with another net, so a fault's copy keeps them
(design review R21). ns and the ladder's joints are left out, because the fault ladder_short
joins them to VSS.

**The check of every op** (benches/bmr/op_check.inc) is included right after each op of every
bench. An analysis that solves its own op, psrr's .ac, first takes the setting that solved the
checked one (benches/bmr/op_method.inc). startup_measure.inc holds every sample of startup's
transient to the first two conditions.

| condition | why |
|---|---|
| every net of bmr_nets between -50 mV and V(vdd) + 50 mV | an op outside that band is no operating point at all (gmin stepping once left pg at -30 kV) |
| the start-up's x within 50 mV of VSS | in dc nothing lifts x, so a state with x high is a solver artefact |
| VREF and vg within 1 mV of each other | in dc the filter carries no current, so an op with the two apart is unsettled |
| the supply current at least 1 uA | a core that draws less is tried again, as it may have settled in the zero-current state |

An op that fails a condition is tried again, first with gmin stepping, then with source stepping
alone, then with a transient op of 100 us in steps of 100 ns (a low current alone skips the
last). Each retry
restores dut.inc's settings. A net still off its band, x still high, or VREF and vg still apart
voids the run with a line that names the nets, the voltage and the code or temperature. A
current still under 1 uA is the circuit's own state and is kept. After three such ops in a row
no retry is made, because a core that cannot hold itself (the fault k_one) reads so at every
code and retrying each would cost minutes a corner. tests/trim_search.test plants nets just
inside and just past each limit, VREF and vg 1.1 and 0.9 mV apart either way, a missing, odd or
unset list, and a load just past and just inside 1 uA.

The check on x was added with this redesign. At -40 C the high codes of the ss and ff_rl corners
are hard to solve from the nodeset. Source stepping lands there on a state with x at 0.7 to 1.0
V, Vref 0.24 to 0.46 V and a fraction of a microamp, which lies inside the node band. Scratch
runs of eight ops at codes 72 to 127 at each of ss_rl_m40, ss_rh_m40, ff_rl_m40 and tt_m40,
unchecked, found 11 such states among the 32 ops, and a 1 GOhm resistor from x to VSS, added to
those decks, removed none of them. The check sends each to gmin stepping, which finds the true
point. Before the check, such a state at ff_rl_m40 read as a false step of 343 mV (hints, item
15).

Starting a code with gmin stepping where its neighbour below needed it was tried in the trim
bench and not kept. It took ss_rl_m40 from 162 analyses to 129, but ff_rh_m40 from 64 s to 586 s
(a CI run of 9c279f8, stopped once its trim runs had ended, beside the CI run of abac847).

The check on VREF and vg came last. When gmin and source stepping both fail, ngspice ends with a
transient op of its own (signoff notes each bench where one was used), and that can stop before
the circuit has settled. In the tc bench at ff_rh_27 one such op at 5 C read VREF 32 mV under vg
and 3.95 uA where its neighbours drew 7.5 uA, with every node inside the band and x at VSS, and
the tc figure came out at 437 ppm/C (the CI run of b79c38f, the op's nodes printed by a scratch
copy of its deck). With the check, gmin stepping finds the true point there and the figure is 84
ppm/C.

The last retry was a transient op of 1 ms in steps of 1 us until the crossings run. At
code 115 of the fs_rh_m40 crossing the trim bench's op landed on a state of a fraction of a
microamp, gmin stepping ran vg to -3.2 V, source stepping found the low state again, and the
transient op ended with Vref at -0.127 V, which voided the run. A transient from a 1 us supply
ramp at that code settles at 0.828 V and 7.8 uA, so the circuit works there. After the same
tries a transient op of 100 us in steps of 100 ns finds that point, and the four tries at that
code take 14.2 s against 13.0 s with the old retry. Steps of 200 ns and of 10 ns over 1 ms found
it too, in 27.5 s and 390 s (scratch copies of the run's deck under the same ngspice settings).
The whole trim bench at fs_rh_m40 then reads every code, and the CI run of 19ccd1b gives every
figure of the CI run of 50cc346.

**Tolerance.** At ngspice's defaults a code's Vref carries solver noise of a few tenths of a
millivolt, as much as a tenth of a step (hints, item 16). The trim bench therefore reads every
code at reltol 1e-6. benches/review/tolerance.sp reads every code at four tolerances and gives
the largest difference from reltol 1e-8 (`signoff sim benches/review/crossings.toml tolerance
--corner tt_27,ff_rh_125,ss_rh_m40 --schematic -j 3` on the tree of b79c38f):

| corner | default, 1e-3 (uV) | 1e-5 (uV) | 1e-6 (uV) |
|---|---|---|---|
| tt_27 | 251.0 | 4.18 | 0.32 |
| ff_rh_125 | 10.1 | 0.043 | 0.014 |
| ss_rh_m40 | 58.7 | 4.99 | 0.012 |

At reltol 1e-6 each code is resolved to well under a microvolt, against the 50 uV that the issue
asks of a step. The searches of the other benches run at the default, where a code's Vref
carries up to 0.25 mV of solver noise, a fifth of the least step. trim_mc's errors carry that
noise too.

**The trim search** (benches/bmr/trim_search.inc, design review R18), shared by every trimmed
bench. It runs code 0 and the middle code 64, and the top code only where the target lies past
the middle code or short of code 0. A target outside the range of the end codes keeps the end
nearest it. Inside, the search holds a code on each side of the target and runs the code read
off the straight line through their outputs. After two codes in a row on one side it halves the
interval instead, so a bent ladder costs at most three ops a bit. Once the two codes are
adjacent it runs the codes beside them, widening the window up to four codes a side while a step
goes against the sense, and keeps the code of least |Vref - vtarget|, the lower of two equally
near. The search runs at trim_vdd (1.8 V), and a last op at the kept code, on the corner's own
supply, leaves the circuit there for the bench that follows. In the CI run of 50cc346 the search
took 6 to 8 ops in op.sp, where the bit-by-bit search before it took about twelve, and at each
of the fifteen corners it kept the trim bench's nearest code. tests/trim_search.test runs it on
stand-ins that rise and fall, a target nearer the upper of two codes, a backward step inside the
window that widens it to the nearest code, a tie, one and ten bits, targets just inside and just
past each end, and bad input. Like the bit-by-bit search, it can miss the nearest code on a
ladder that steps back at several carries, where the codes it brackets lie across a backward
step outside the window from the nearest one. At tt_27 every step of the present ladder rises
(docs/analysis.md, Table 1).

## Benches and their rules

| bench | what it does | figures |
|---|---|---|
| op.sp | trims at 1.8 V, then reads Vref and the supply current at the corner's supply, where the search's last op leaves the circuit; then an op at the middle code, untrimmed | vref_trimmed_mv, itotal_ua, vref_mid_mv |
| trim.sp | every code at reltol 1e-6, each op checked; it stops after eight codes in a row under 1 uA, printing no step | vref_err_mv at the code nearest vtarget, step_mv the largest step |
| trim_mc.sp | the search on one mismatch sample a run, 30 samples at each corner | vref_err_mv |
| line.sp | trims at 1.8 V, then ops at 1.6 and 2.0 V | line_mv_per_v |
| psrr.sp | trims, then .ac with the supply's ac reaching the TRIM drive | psrr_1mhz_db, and the 100 kHz and 10 kHz figures for the datasheet |
| tc.sp | trims at 27 C, then ops from -40 to 125 C | tc_ppm by the box method |
| startup.sp | trims at 1.8 V, takes the band's centre from the search's last op, at the corner's supply, then a transient from the zero-current state with VDD ramped to that supply in 1 us and in 1 ms | t_settle_us, i_end_ua |

Every deck includes benches/bmr/dut.inc, which loads IBIAS with an nfet diode and drives each
TRIM bit with a VCVS from the VDD node (high) or on VSS (low), stepped with `alter` (design
review R3; second review, case 1). tests/bmr.test fails a deck that ties a bit to a fixed level
or another node, leaves one undriven, or uses alterparam or reset, and holds every nodeset to
bmr_nets. A measure that fails prints an ngspice error, which voids the run
(tests/bench_void.test). tests/trim_bench.test holds the trim bench's nearest code and largest
step (early and late in the sweep), its stop after eight codes under 1 uA (seven do not stop
it) and its bad input on stand-ins. A core that holds no current, the fault k_one, would
otherwise cost source stepping at every one of 128 codes, about a minute a corner.

The specification calls Vref trimmed at the code found with the supply at 1.8 V. The search
therefore runs its ops at trim_vdd, which dut.inc sets to 1.8 V, whatever the corner's supply,
and runs its last op at the kept code on the corner's own supply. Every trimmed bench follows
from it, and at the locked corners, all at 1.8 V, nothing changes. It serves the review corners
at 1.6 and 2.0 V. tests/trim_search.test runs the search on a stand-in whose Vref moves 50 mV a
volt of supply, on 1.6 V, where trimming at that supply would keep code 80 in place of 78, and
fails a trim_vdd that is missing, zero, over 5 V, a word or a list. tests/op_bench.test and
tests/startup_bench.test run op.sp and startup.sp on such stand-ins at 1.6, 1.8 and 2.0 V.

## Loop gain (design review R8)

benches/review/bmr_loop_gain.tcl measures the loop gain two ways at the op bench's code, beside
equation (11), 0.667 at K = 4. These are schematic-level comparisons, not pass marks (`tclsh
benches/review/bmr_loop_gain.tcl tt_27 61 ss_rh_m40 45 ff_rh_125 95` on the tree of 4891eb6):

| corner, code | equation (10) with the op's gm | the same with M2's gmb | M2's gate split (10 Hz) | equation (11) |
|---|---|---|---|---|
| tt_27, 61 | 0.700 | 0.619 | 0.601 | 0.667 |
| ss_rh_m40, 45 | 0.654 | 0.578 | 0.564 | 0.667 |
| ff_rh_125, 95 | 0.730 | 0.646 | 0.628 | 0.667 |

Equation (10) neglects M2's body effect, which the split deck keeps, because M2's source sits I
R above its body. Taken in, the equation agrees with the split deck within 0.02. Every figure is
under 1, as equation (11) says a K = 4 core's must be. The cascodes changed the figures by less
than 0.01 from the old schematic's.

## The K = 1 copy (design review R14)

The fault k_one (tests/faults/k_one.patch, K = 1 in sizes.tcl and M2 with two fingers in
bmr.spice) is caught on the schematic by both of its entries in every sign-off. Its copy's
figures at the fifteen corners, from the faults check of the CI run of 50cc346:

| corner | itotal (uA) | Vref from code 0 to code 7 (V) | error at the nearest of them (mV) |
|---|---|---|---|
| tt_m40 | 0.019 | 0.484 to 0.483 | -265.5 |
| tt_27 | 0.031 | 0.419 to 0.423 | -326.7 |
| tt_125 | 0.046 | 0.323 to 0.332 | -417.8 |
| ss_rh_m40 | 0.017 | 0.502 to 0.500 | -247.2 |
| ss_rh_27 | 0.030 | 0.439 to 0.443 | -307.3 |
| ss_rh_125 | 0.046 | 0.346 to 0.354 | -395.7 |
| ss_rl_m40 | 0.022 | 0.509 to 0.507 | -240.4 |
| ss_rl_27 | 0.038 | 0.448 to 0.452 | -298.2 |
| ss_rl_125 | 0.058 | 0.359 to 0.366 | -383.6 |
| ff_rh_m40 | 0.018 | 0.461 to 0.462 | -288.0 |
| ff_rh_27 | 0.028 | 0.394 to 0.399 | -351.1 |
| ff_rh_125 | 0.041 | 0.295 to 0.305 | -445.1 |
| ff_rl_m40 | 0.022 | 0.468 to 0.468 | -281.2 |
| ff_rl_27 | 0.036 | 0.403 to 0.408 | -342.3 |
| ff_rl_125 | 0.051 | 0.307 to 0.317 | -433.5 |

The copy draws 0.017 to 0.058 uA, under 1 uA at every corner. Its trim bench stops after code 7,
eight codes in a row under 1 uA, and prints no step, and none of the codes read brings its Vref
within 240 mV of the target. In dc the start-up plays no part (x has no source), so the
current is that of the state that the solver reaches. The op check keeps it, as a current under
1 uA after the retries is the circuit's own.

## Start-up

benches/bmr/startup.sp trims first, then runs a transient from the zero-current state (`uic`,
every node at 0 V, an .ic on vg, nc, d1 and d2 overriding dut.inc's nodeset) with VDD ramped
from 0 to 1.8 V in tramp, 1 us and 1 ms as the rows say. startup_measure.inc reads t_settle_us
(the first sample back inside 1 % of the trimmed Vref after the last one outside, less tramp)
and i_end_ua, and checks every sample's nodes as op_check.inc checks an op. The largest step is
tramp / 1000 or 100 ns, whichever is longer, so 100 ns past a 1 us ramp and 1 us past a 1 ms
one. Steps of 50 ns read t_settle within 0.01 us of 100 ns ones past a 1 us ramp at tt_27 and
ss_rh_m40 and took 26 to 33 % longer (scratch copies of decks of the CI run of b79c38f). Steps
of 2 us past a 1 ms ramp were tried and not kept: one sample at ss_rl_m40 put d1 at -0.21 V,
which the check voided (the CI run of 2e9ad2d). tests/startup_bench.test holds the measure to
waveforms worked out in the test.

The start-up settles within 7.02 us of a 1 us ramp at worst (ss_rh_m40), against 10 us, and
every 1 ms run is inside the band when its ramp ends. At the sf and fs crossings the worst is
7.12 us (fs_rh_m40), and at the ends of the supply 7.32 us (ss_rh_m40 at 1.6 V), both in the
crossings run on a clean clone of 19ccd1b.

These figures are for VREF with no load. A capacitance on VREF is charged from vg through the
filter during start-up and slows it, and 1 pF on VREF fails the start-up row at ss_rh_m40, where
the reference settles 11.12 us after a 1 us ramp (`signoff sim signoff/bmr.toml startup
--corner ss_rh_m40,tt_27 --schematic` on a scratch copy of 475a50a with 1 pF from VREF to VSS in
dut.inc).

**Why the first start-up was slow.** With MSI gated by pc (the schematic until the start-up
study), the 1 us runs took up to 31.41 us at ss_rh_m40, 10 of the 30 runs over the 10 us limit
(`signoff sim signoff/bmr.toml startup --schematic` at commit bb6a3bd). MSI lifted vg to about
0.49 V within the ramp, then pc fell to about 1.1 V as M2 started to conduct, and MSI's gate
drive stayed under its threshold from then on. The core then drifted at 10 to 70 nA for over 20
us while its few nA discharged the PMOS gates.

**Attempts**, each judged at ss_rh_m40 with a 1 us ramp first:

1. MSI as nfet_01v8_lvt, still gated by pc: 27.36 us.
2. A study, not a design: an ideal current source of 20, 50, 100 and 200 nA from VDD into vg,
   beside MSI gated by pc: 13.96, 10.11, 8.01 and 6.41 us. About 100 nA kept up through the
   slow phase is enough, but a static source would also hold a K = 1 copy.
3. MSI gated by x, a node that a MiM unit couples to VDD and that MSS drains: with a 5 x 5 um
   unit, 10.81 us at worst.
4. The same with a 10 x 10 um unit: 6.66 us at ss_rh_m40. With MSI 1 um wide in place of 0.42
   um: 10.61 us (5 x 5 um unit) and 6.66 us (10 x 10 um). The injection's length counts, not its
   size.

Kept: 4 with MSI 0.42 um wide. Earlier still, a cascode bias branch with the start-up feeding
vg left the core off at -40 C, a clamp from pc to pg cost half a branch of current, and a
start-up gated by a latch that a PMOS copy of the core set ended with the core off at every
corner.

A second simulation (benches/review/bmr_startup.tcl, a deck of its own with the trim code given
and no .ic, as it has no nodeset; `tclsh benches/review/bmr_startup.tcl tt_27 61 ss_rh_m40 45`
on the tree of 4891eb6) reads 4.92 us at tt_27 (4.94 by ngspice's meas) and 6.94 us at
ss_rh_m40 (6.96 by meas), against the bench's 4.97 and 7.02 us.

The fault startup_open (tests/faults/startup_open.patch, MSI's drain opened) is caught on the
schematic by both of its entries in every sign-off: no run enters the band (60 us past the ramp
at every corner and ramp), and the supply current at the end stays at 0.0007 uA at most.

## Views

views/bmr.sym is the reference's xschem symbol. `make views` writes it from the ports of .subckt
bmr (tools/write_symbol.tcl) into build/views/, and signoff's rebuilt check holds the committed
copy equal to it. VDD is on top, VSS below, TRIM0 to TRIM6 on the left and VREF and IBIAS on the
right. It is a primitive, so an instance netlists as `x1 VDD VSS VREF IBIAS TRIM0 ... TRIM6 bmr`
and the user includes design/bmr/bmr.spice. tests/symbol.test has xschem netlist an instance
and holds the line to the .subckt's order. LEF, the Verilog-A model and the datasheet are not
written yet.

## Time of one run

Each figure below is the whole run of one deck in the CI run of abac847, on 6 cores with another
CI run on the other two. op takes 1.3 s at tt_27 (the search and the middle code, 7 analyses),
trim 26 s at tt_27 and 325 s at ss_rl_m40 (128 codes, where many of the top codes at -40 C need
source stepping and then gmin stepping), line 2.2 s, psrr 1.2 s and one trim_mc sample 1.0 s at
tt_27. tc takes 9.8 s at tt_27 and 29 s at ff_rl_27 (the search and 34 ops), startup 4.9 s and
10.4 s at tt_27 past a 1 us and a 1 ms ramp. In all the sign-off's runs took 3976 CPU-seconds,
1038 of them trim, 1059 trim_mc, 233 startup, 173 op with the 40 samples of vref_sigma, 92 tc,
50 line and 40 psrr, and 1290 the faults, of which startup_open's two entries took 1063. The
whole `signoff run signoff/bmr.toml` on 2 cores is in docs/budget.md.
