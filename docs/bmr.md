# The reference's schematic

design/bmr/bmr.spice is the beta-multiplier reference at device level, written directly (never
generated from the layout procs), with only nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1.
Its sizes are those of design/bmr/sizes.tcl; tests/bmr.test holds the two equal.
`signoff run signoff/bmr.toml` holds the schematic to every row at the fifteen locked corners
(the items ROW/schematic); with no layout yet, drc, lvs and pex have nothing to judge and every
row stands on signoff/pending until it is met after extraction.

## The circuit

- **Core**: M1 (diode, gate vg) and M2 = 4 x M1 (nfet_01v8 W 1 um, L 4 um, 2 and 8 fingers: the
  devices of the sweep's mirror_n_split_1to4_w1_l4_f2), R in M2's source.
- **PMOS mirror**: M3 (into M1), M4 (from M2), pfet W 4 um, L 2 um, 2 fingers, with cascodes
  M3C and M4C (W 4 um, L 1 um). The cascodes bias themselves: M2's current flows from M4C's
  drain (pg, the main gates) through RB (one long unit of res_xhigh_po, about 58 kOhm) to pc (the
  cascode gates, M2's drain), so the cascode gates sit I RB below the main gates at any current.
- **R and the trim ladder**: 29 fixed units and six segments of 1, 2, ..., 32 units of
  res_xhigh_po (W 2.85 um, L 1.06 um, 806 Ohm at tt_27), each segment shorted by an nfet switch
  (eight fingers of 5 um by 0.15 um, 19.6 Ohm at tt_27, benches/review/ladder_switch_ron.sp) while its TRIMk is high. The ladder's
  LSB end sits on VSS, where the switches have their full gate drive. Vref rises with the code.
- **Start-up**: MSI, an nfet (W 0.42 um, L 1 um) from VDD into vg with its gate on pc: while the
  core is off, pc sits near VDD and vg near VSS, so MSI feeds M1 until M2 pulls pc down; once
  on, pc lies below vg and MSI is off. No static branch.
- **IBIAS**: M6 and M6C, a cascoded copy of M4. **Output**: VREF = V(vg) behind five long units
  of res_xhigh_po (about 292 kOhm) and ten 10 x 10 um cap_mim_m3_1 units (2 pF), a pole near
  270 kHz.

### What was tried first

Each attempt below was a scratch transient of the schematic (60 us from the zero-current state,
1 us supply ramp, middle code), not kept; the circuit above passed them all.

1. A cascode bias branch (M5, half an M1, into a PMOS diode) with the start-up nfet feeding vg:
   at -40 C the core stayed off at every transistor corner. The diode (W 0.5 um) has a PMOS
   threshold about 0.1 V below that of the wider cascodes (0.94 against 1.03 V at 20 nA a square,
   ss_rh_m40), so at the start its gate drive left the cascodes off: at ss_rh_m40, pc 0.87 V,
   vg 0.51 V and 30 nA after 40 us.
2. The same with a clamp from pc to pg and a diode matched in width: every corner started, but
   the bias branch cost half a branch of current and the -40 C corners took up to 38 us.
3. A start-up injector gated by a latch that a PMOS copy of the core sets: the copy conducted
   while pg was still at 0 V during the ramp, set the latch at once, and the core ended off at
   every corner (about 25 pA).

The self-biased cascodes (RB) removed the bias branch and the deadlock of 1.

## Figures on the schematic

`signoff run signoff/bmr.toml` on the tree that closes the line study (schematic; the trimmed
code from the trim bench's log, Vref at code 32 from op's vref_mid_mv, the hand analysis's from
docs/analysis.md):

| corner | itotal (uA) | trimmed code | vref_err (mV) | largest step (mV) | line (mV/V) | PSRR at 1 MHz (dB) | Vref at code 32, schematic / hand analysis (mV) |
|---|---|---|---|---|---|---|---|
| tt_m40 | 4.94 | 40 | +1.02 | 6.47 | 6.69 | 56.9 | 734.9 / 719.9 |
| tt_27 | 6.48 | 42 | -1.46 | 7.92 | 7.24 | 57.3 | 721.6 / 707.2 |
| tt_125 | 8.50 | 41 | +1.45 | 9.86 | 8.19 | 56.5 | 718.7 / 704.7 |
| ss_rh_m40 | 3.61 | 35 | +0.60 | 6.31 | 6.00 | 61.7 | 745.5 / 727.9 |
| ss_rh_27 | 5.08 | 40 | -0.78 | 7.62 | 6.38 | 58.9 | 730.2 / 712.3 |
| ss_rh_125 | 6.82 | 40 | -0.90 | 9.38 | 6.97 | 58.5 | 723.3 / 705.1 |
| ss_rl_m40 | 3.59 | 15 | +0.24 | 6.16 | 6.07 | 52.6 | 779.4 / 767.6 |
| ss_rl_27 | 5.08 | 22 | -0.78 | 7.20 | 6.43 | 56.4 | 773.5 / 764.2 |
| ss_rl_125 | 6.83 | 22 | -0.69 | 9.29 | 7.03 | 55.9 | 783.4 / 777.1 |
| ff_rh_m40 | 6.53 | 55 | +1.02 | 5.83 | 8.90 | 60.6 | 697.3 / 680.3 |
| ff_rh_27 | 8.14 | 55 | -1.72 | 7.81 | 10.06 | 60.0 | 679.3 / 661.0 |
| ff_rh_125 | 10.19 | 53 | +0.37 | 9.88 | 11.86 | 57.6 | 668.1 / 647.5 |
| ff_rl_m40 | 6.51 | 42 | +0.78 | 6.56 | 7.70 | 54.9 | 727.7 / 716.3 |
| ff_rl_27 | 8.39 | 43 | +1.69 | 7.77 | 8.68 | 55.1 | 717.8 / 707.7 |
| ff_rl_125 | 10.06 | 39 | -1.39 | 9.14 | 9.28 | 54.9 | 720.8 / 712.0 |

- itotal 3.59 uA (ss_rl_m40) to 10.19 uA (ff_rh_125), inside 1 to 20 uA; the hand analysis
  predicted 3.57 to 10.13 uA.
- vref_err within -1.72 mV (ff_rh_27) and +1.69 mV (ff_rl_27), against +/- 10 mV.
- trim_step at most 9.88 mV (ff_rh_125, over every code), against 10 mV: met, with little
  margin; the largest steps sit at the codes of least R and at the carry 47 to 48, where four
  switches open and one closes. The trimmed codes run from 15 (ss_rl_m40) to 55 (ff_rh) of 0 to
  63: 8 codes of margin at the top, 15 at the bottom.
- line: 6.00 mV/V (ss_rh_m40) to 11.86 mV/V (ff_rh_125), over the 10 mV/V limit at ff_rh_27
  (10.06) and ff_rh_125: see the line study below.
- psrr at 1 MHz 52.6 dB (ss_rl_m40) to 61.7 dB, against 30 dB; at 10 kHz 40.6 to 44.8 dB and at
  100 kHz 42.3 to 46.7 dB (printed by the bench, judged by no row).
- vref_sigma (stretch): 7.03 mV, the untrimmed Vref at code 32 over 40 mismatch samples at tt_27.
- The hand analysis's Vref at code 32 lies 6 to 21 mV below the schematic's.

## The line study

The trial outside the project read 10.5 to 11.4 mV/V at ff 125 C and sf 27 C (hints, item 10).
The schematic as first signed off (RB of two long units, PMOS mains 2 um wide) read far more:
up to 126.5 mV/V at ff_rh_125, 12 corners over the limit (`signoff sim signoff/bmr.toml line
--schematic` on that tree).

**Which device.** benches/review/bmr_line_study.tcl runs one variant of the schematic a line at
the worst corner, each changing one thing (TRIM from VDD as in the benches; at the code the line
bench keeps, 53, and at the variant's own trimmed code). On the schematic as it now stands, at
ff_rh_125:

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

The study's base variant reads 11.64 mV/V at code 53 where line.sp reads 11.86 at the same
code: the two decks differ by 2 %, a difference not traced. M2's drain sets the
line sensitivity: held still, the figure falls from 11.64 to 0.50 mV/V. The
start-up does not leak (no change), and the switches' Ron gives 0.3 mV/V. M2's drain is the
PMOS diode node, which follows VDD one for one; at 1.6 V, with RB's drop and the PMOS gate
drive above it, M2 had too little room and left saturation as the current rose.

**Attempts**, each judged at all fifteen corners where it got that far:

1. RB of one long unit in place of two (half the drop between the PMOS gates): at ff_rh_125
   from 126.5 to 18.1 mV/V (a scratch run of line.sp's deck, not kept); `rb_two` above is the
   reverse of this change.
2. With 1, the PMOS mains 4 um wide in place of 2 (less gate drive): worst 11.95 mV/V at
   ff_rh_125, ff_rh_27 10.07, every other corner under 10 (`signoff sim ... line --schematic`
   on that tree). It also gave M2 room at the codes of least R, where the first schematic had
   compressed Vref: the steps grew to 10.5 mV there, so the ladder gained three fixed units
   (26 to 29) and eight fingers a switch (the carry 47 to 48 stepped 10.3 mV with four). With
   those, the table above: 11.86 mV/V at ff_rh_125, 10.06 at ff_rh_27.
3. M1 and M2 four times the area at the same W/L (L 8 um), for M2's output resistance: 13.47
   mV/V trimmed at ff_rh_125 (`m12_l8`), no better.
4. An nfet cascode on M2 with its gate on vg: 12.68 mV/V trimmed (`casc_vg`); vg leaves M2 too
   little drain voltage at the hot corners and the cascode too little at the cold ones.
5. The cascode on a bias branch of its own, M2's drain about I x 58 kOhm above VSS: the core no
   longer reaches a physical operating point at 1.6 V (`casc_bias`, 310 mV/V), and at tt_27
   a scratch run found no code that brings Vref above 0.56 V: there is no room at 1.6 V for a
   cascode under PMOS gates that need 1.1 V or more at -40 C.

The change kept is 1 and 2 with the ladder's adjustment; the row stays over its limit at
ff_rh_27 and ff_rh_125 after this analysis and these attempts, and stands on signoff/pending
(`bmr:spec:line/schematic`) with its best figure, 11.86 mV/V at ff_rh_125. What would give it
margin is a stage that holds M2's drain still without a cascode's headroom, or a lower PMOS
gate drive than pfet_01v8 gives at 1.6 V; neither is drawn here.

**A second simulation** (benches/review/bmr_line_psrr_check.tcl at tt_27, after the sign-off
run): a .dc sweep of the supply from 1.6 to 2.0 V at the line bench's code gives 7.244 mV/V
from its end points against line.sp's 7.236 (within 0.1 mV/V); a transient with a 10 mV, 1 MHz
ripple on the supply gives 58.25 dB against psrr.sp's .ac figure of 57.27 dB (within 2 dB).

## Benches and their rules

- benches/bmr/dut.inc: the reference as every bench drives it: IBIAS loaded by an nfet diode,
  each TRIM bit a VCVS from the VDD node (high) or on VSS (low), stepped with `alter` (design
  review R3; second review, case 1), VTGT for the target, the nodeset and the nets it names.
- benches/bmr/trim_search.inc: the search shared by every trimmed bench (design review R18):
  both end codes, then bit by bit from the MSB, then the codes beside the one found (widened
  while the steps are not monotone), keeping the least |Vref - vtarget|. Tested on stand-in
  circuits (tests/trim_search.test).
- tests/bmr.test fails a deck that ties a TRIM bit to a fixed level or another node, leaves one
  undriven, or uses alterparam or reset.
- A `.nodeset` names only ports and the nets that the layout will label in its top cell: vg, pg,
  pc, ns and the ladder's r5, r4, r3; the decks list them (bmr_nets) and tests/bmr.test holds
  every nodeset to the list (design review R17).
- After every op a deck voids its run when a node of bmr_nets lies below -50 mV or above VDD +
  50 mV (benches/bmr/node_check.inc, the search's own check, trim.sp's loop). Before that, an op
  outside the band is run once more with gmin stepping first: a direct Newton step from the
  nodeset ended at some codes at -40 C with pc at -0.47 V (the trim bench at ff_rl_m40, code
  42), and gmin stepping at some codes at 27 and 125 C with pg at -30 kV (ff_rh_27, code 39);
  each finds the other's operating point, and the node check then sees a physical one.
- A measure that fails prints an ngspice error, which voids the run (tests/bench_void.test, on
  a stand-in measured just inside and just past its band).
- op.sp: itotal_ua at the trimmed code; vref_mid_mv at code 32. trim.sp: every code; vref_err_mv
  at the code nearest vtarget, step_mv the largest step. line.sp: trimmed at 1.8 V, then ops at
  1.6 and 2.0 V. psrr.sp: trimmed, then .ac with the supply's ac reaching the TRIM drive;
  psrr_1mhz_db, psrr_100khz_db, psrr_10khz_db at VREF behind the filter; the ac's operating point
  is held to the search's Vref within 0.1 mV.

## Loop gain (design review R8)

benches/review/bmr_loop_gain.tcl, two ways at the op bench's code, beside equation (11) (0.667 at
K = 4); schematic-level comparisons, not pass marks:

| corner, code | equation (10) with the op's gm | the same with M2's gmb | M2's gate split (10 Hz) | equation (11) |
|---|---|---|---|---|
| tt_27, 42 | 0.691 | 0.611 | 0.604 | 0.667 |
| ss_rh_m40, 35 | 0.651 | 0.574 | 0.569 | 0.667 |
| ff_rh_125, 53 | 0.722 | 0.639 | 0.630 | 0.667 |

Equation (10) neglects M2's body effect, which the split deck keeps: M2's source sits I R above
its body. Taken in (M2's current gm2 / (1 + (gm2 + gmb2) R) for a unit change at its gate), the
equation agrees with the split deck within 0.01. Every figure is under 1, as equation (11) says
a K = 4 core's must be.

## The K = 1 copy (design review R14)

The fault k_one (tests/faults/k_one.patch: K = 1 in sizes.tcl, M2 with two fingers) is caught on
the schematic by both entries in every sign-off. The copy, held only by the start-up's trickle
(`signoff sim signoff/bmr.toml op --schematic` and `... trim --schematic` on a patched copy of
this tree):

| corner | itotal (uA) | trimmed Vref error (mV) |
|---|---|---|
| tt_m40 | 0.106 | -184.5 |
| tt_27 | 0.178 | -220.3 |
| tt_125 | 0.553 | -228.7 |
| ss_rh_m40 | 0.087 | -171.3 |
| ss_rh_27 | 0.149 | -207.0 |
| ss_rh_125 | 0.425 | -222.6 |
| ss_rl_m40 | 0.105 | -164.3 |
| ss_rl_27 | 0.183 | -197.6 |
| ss_rl_125 | 0.472 | -216.7 |
| ff_rh_m40 | 0.107 | -204.6 |
| ff_rh_27 | 0.179 | -241.1 |
| ff_rh_125 | 0.665 | -238.2 |
| ff_rl_m40 | 0.132 | -197.2 |
| ff_rl_27 | 0.217 | -232.5 |
| ff_rl_125 | 0.729 | -233.3 |

It draws 0.09 to 0.73 uA in all, under 1 uA at every corner, and no code brings Vref within
164 mV of the target.

## Start-up, a first record

The start-up bench comes later. benches/review/bmr_startup.tcl runs one transient from the
zero-current state (every node at 0 V, no nodeset: ngspice would start a `uic` transient from
it), VDD ramped 0 to 1.8 V in 1 us, at the code the op bench keeps:

| corner | code | t_settle past the ramp (us) | supply current at 60 us (uA) |
|---|---|---|---|
| tt_27 | 42 | 12.12 (by ngspice's meas: 12.13) | 6.476 |
| ss_rh_m40 | 35 | 31.34 (by ngspice's meas: 31.35) | 3.598 |

Both are over the specification's 10 us. The core starts at every corner, but slowly: once the
ramp ends, MSI's gate (pc) falls as M2 starts to conduct, so its injection fades while the
currents are still tens of nA, and the core's own regeneration at such currents is slow, most
at -40 C where the PMOS thresholds near 1 V. The start-up bench's issue takes this up
(signoff/pending, bmr:spec:startup).

## Time of one run

Each the whole `signoff sim signoff/bmr.toml BENCH --corner CORNER --schematic` under `taskset -c
7`: op 1.9 s at tt_27 (about 13 ops: the search and the middle code), trim 8.6 s at tt_27 and
19 s at ss_rh_m40 (64 ops, more of them retried with gmin stepping at -40 C), line 2.0 s and
psrr 2.0 s at tt_27. The whole `signoff run signoff/bmr.toml` is in docs/budget.md.
