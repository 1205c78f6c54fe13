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
- **Start-up**: MSI, an nfet (W 0.42 um, L 1 um) from VDD into vg, gated by a node x that
  CS, one 10 x 10 um cap_mim_m3_1 unit, carries up with VDD, and that MSS, an nfet of M1's
  finger (W 1 um, L 4 um) with its gate on vg, drains once the core conducts. MSI feeds M1
  from the ramp until the core's own current has pulled x down; once the core is on, x sits at
  VSS and MSI is off. No static branch, and in dc nothing lifts x, so an op has no start-up at
  all (the start-up section below says why it took this form).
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

`signoff run signoff/bmr.toml -v` on the tree that closes the start-up study (schematic; the
trimmed code from the op bench's search, Vref at code 32 from op's vref_mid_mv, the hand
analysis's from docs/analysis.md; tc at the 27 C corners only, as its row says; start-up past
a 1 us and a 1 ms ramp, and the supply current at the end of the 1 us run):

| corner | itotal (uA) | trimmed code | vref_err (mV) | largest step (mV) | line (mV/V) | PSRR at 1 MHz (dB) | tc (ppm/C) | t_settle, 1 us / 1 ms ramp (us) | i_end (uA) | Vref at code 32, schematic / hand analysis (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 4.94 | 40 | +1.02 | 6.47 | 6.65 | 57.1 | - | 4.96 / 0.00 | 4.96 | 734.9 / 719.9 |
| tt_27 | 6.48 | 42 | -1.46 | 7.92 | 7.24 | 57.6 | 63.3 | 4.81 / 0.00 | 6.47 | 721.6 / 707.2 |
| tt_125 | 8.50 | 41 | +1.45 | 9.86 | 8.19 | 57.0 | - | 4.39 / 0.00 | 8.50 | 718.7 / 704.7 |
| ss_rh_m40 | 3.61 | 35 | +0.60 | 6.31 | 6.00 | 62.4 | - | 6.66 / 0.00 | 3.62 | 745.5 / 727.9 |
| ss_rh_27 | 5.08 | 40 | -0.78 | 7.62 | 6.38 | 59.1 | 113.7 | 6.43 / 0.00 | 5.07 | 730.2 / 712.3 |
| ss_rh_125 | 6.82 | 40 | -0.90 | 9.38 | 6.97 | 58.9 | - | 6.10 / 0.00 | 6.82 | 723.3 / 705.1 |
| ss_rl_m40 | 3.59 | 15 | +0.24 | 6.16 | 6.07 | 53.7 | - | 3.91 / 0.00 | 3.59 | 779.4 / 767.6 |
| ss_rl_27 | 5.08 | 22 | -0.78 | 7.20 | 6.43 | 58.5 | 113.3 | 3.73 / 0.00 | 5.10 | 773.5 / 764.2 |
| ss_rl_125 | 6.83 | 22 | -0.69 | 9.29 | 7.03 | 58.0 | - | 3.48 / 0.00 | 6.83 | 783.4 / 777.1 |
| ff_rh_m40 | 6.53 | 55 | +1.02 | 5.83 | 8.90 | 61.7 | - | 6.24 / 0.00 | 6.47 | 697.3 / 680.3 |
| ff_rh_27 | 8.14 | 55 | -1.72 | 7.81 | 10.06 | 61.2 | 127.2 | 6.17 / 0.00 | 8.14 | 679.3 / 661.0 |
| ff_rh_125 | 10.19 | 53 | +0.37 | 9.88 | 11.86 | 58.3 | - | 5.37 / 0.00 | 10.19 | 668.1 / 647.5 |
| ff_rl_m40 | 6.51 | 42 | +0.78 | 6.56 | 7.70 | 55.1 | - | 3.53 / 0.00 | 6.53 | 727.7 / 716.3 |
| ff_rl_27 | 8.39 | 43 | +1.69 | 7.77 | 8.68 | 55.6 | 145.3 | 3.32 / 0.00 | 8.39 | 717.8 / 707.7 |
| ff_rl_125 | 10.06 | 39 | -1.39 | 9.14 | 9.28 | 55.6 | - | 3.11 / 0.00 | 10.07 | 720.8 / 712.0 |

- itotal 3.59 uA (ss_rl_m40) to 10.19 uA (ff_rh_125), inside 1 to 20 uA; the hand analysis
  predicted 3.57 to 10.13 uA.
- vref_err within -1.72 mV (ff_rh_27) and +1.69 mV (ff_rl_27), against +/- 10 mV.
- trim_step at most 9.88 mV (ff_rh_125, over every code), against 10 mV: met, with little
  margin; the largest steps sit at the codes of least R and at the carry 47 to 48, where four
  switches open and one closes. The trimmed codes run from 15 (ss_rl_m40) to 55 (ff_rh) of 0 to
  63: 8 codes of margin at the top, 15 at the bottom.
- line: 6.00 mV/V (ss_rh_m40) to 11.86 mV/V (ff_rh_125), over the 10 mV/V limit at ff_rh_27
  (10.06) and ff_rh_125: see the line study below.
- psrr at 1 MHz 53.7 dB (ss_rl_m40) to 62.4 dB, against 30 dB; at 10 kHz 40.6 to 44.8 dB and at
  100 kHz 42.3 to 46.7 dB (printed by the bench, judged by no row). With MSI gated by pc the
  1 MHz figures read 52.6 to 61.7 dB; every other figure of the table but line at tt_m40 (6.69
  then, 6.65 now) is as it was.
- tc 63.3 ppm/C (tt_27) to 145.3 ppm/C (ff_rl_27), against 1000 ppm/C.
- startup: at most 6.66 us past the ramp (ss_rh_m40, 1 us ramp), against 10 us; every 1 ms run
  is inside the band when its ramp ends. The supply current at the end of the run, 3.59 uA
  (ss_rl_m40) to 10.19 uA, equals the op's itotal within 0.06 uA.
- vref_sigma (stretch): 7.00 mV, the untrimmed Vref at code 32 over 40 mismatch samples at tt_27
  (7.03 mV with MSI gated by pc).
- The hand analysis's Vref at code 32 lies 6 to 21 mV below the schematic's.

## Trim under mismatch (trim_mc)

benches/bmr/trim_mc.sp runs the shared search on one mismatch sample a run and prints the kept
code's Vref minus vtarget; signoff draws 30 samples at each of the fifteen corners (450 runs)
and judges mean - 3 sigma and mean + 3 sigma. tests/trim_search.test runs the bench's own lines
on two stand-ins, one kept code above the target and one below (+1.1875 and -0.3438 mV, worked
out in the test). `signoff sim signoff/bmr.toml trim_mc --schematic` on the tree that adds the
bench, each corner's sample errors (least..greatest) and sigma as signoff prints them:

| corner | samples kept | errors (mV) | sigma (mV) |
|---|---|---|---|
| tt_m40 | 29 | void: 1 run (below) | |
| tt_27 | 30 | -1.66 to +1.54 | 0.95 |
| tt_125 | 30 | -2.18 to +2.35 | 1.34 |
| ss_rh_m40 | 30 | -0.98 to +0.87 | 0.50 |
| ss_rh_27 | 30 | -1.15 to +1.35 | 0.77 |
| ss_rh_125 | 30 | -2.00 to +2.04 | 1.16 |
| ss_rl_m40 | 30 | -0.66 to +0.40 | 0.34 |
| ss_rl_27 | 30 | -1.24 to +1.08 | 0.64 |
| ss_rl_125 | 30 | -1.26 to +1.37 | 0.69 |
| ff_rh_m40 | 26 | void: 4 runs (below) | |
| ff_rh_27 | 30 | -2.80 to +2.37 | 1.65 |
| ff_rh_125 | 30 | -3.13 to +2.90 | 1.84 |
| ff_rl_m40 | 30 | -1.41 to +1.44 | 0.88 |
| ff_rl_27 | 30 | -1.89 to +1.69 | 1.08 |
| ff_rl_125 | 30 | -1.80 to +2.23 | 1.32 |

The largest sigma is 1.84 mV (ff_rh_125, the corner of the steepest steps): 3 sigma is at most
5.52 mV, and every kept sample lies within -3.13 and +2.90 mV, so at each corner with all its
runs kept mean +/- 3 sigma lies within +/- 8.7 mV, inside the row's +/- 10 mV. The row is still
not measured: 5 of the 450 runs are void, one at tt_m40 (sample 30) and four at ff_rh_m40
(samples 13, 18, 27, 29). In each the search ends with a physical operating point and a code,
but on the way a direct Newton step from the nodeset ran away (to 1e167 V and more) and the
kit's res_xhigh_po expression printed an ngspice error ("out of range for ^"), which voids a run
under signoff. The first run of the bench, before the third try below, had 6 void: the same
five and one at tt_125 (sample 29), whose pg stayed at -35 kV after the retry.

**Attempts**, each on all 450 runs (`signoff sim ... trim_mc --schematic` on scratch trees, 8
cores):

1. With 3, nodesets on more nets (p3, p4, p6, IBIAS and the start-up's x): 6 runs void, one
   at tt_m40 and five at ff_rh_m40. Not kept.
2. With 1 and 3, every op of the search solved by gmin stepping first, then by a direct step:
   1 run void (ff_rl_m40, sample 2: the error came inside gmin stepping), but the bench took
   39 CPU-minutes where 1 took 25, and the whole `signoff run signoff/bmr.toml` with it 84
   CPU-minutes (12m31s on 8 cores): over 40 minutes on 2 cores, of CI's 60. Not kept.
3. A third try by source stepping alone when the direct step and then gmin stepping both end
   outside the band (kept, in trim_search.inc and then in every other check of an op): the run
   at tt_125 is now measured; the five voids above remain.

The row stands on signoff/pending (`bmr:spec:vref_err_mc/schematic`) with these figures. What
would close it is a solver setting that keeps the kit's resistor expression from overflowing,
or a nodeset that no sample runs away from; neither is found here.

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
  each finds the other's operating point, and the node check then sees a physical one. Still
  outside, an op is run once more by source stepping alone (every check above and tc's sweep;
  the trim_mc section below says why).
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
the schematic by both entries in every sign-off. The copy, with the start-up of this schematic
(`signoff sim signoff/bmr.toml op --schematic`, `... trim` and `... startup` on a patched copy
of the tree that closes the start-up study; the current at the end of the start-up runs past a
1 us and a 1 ms ramp):

| corner | itotal (uA) | trimmed Vref error (mV) | start-up's i_end, 1 us / 1 ms ramp (uA) |
|---|---|---|---|
| tt_m40 | 0.106 | -184.5 | 0.097 / 0.005 |
| tt_27 | 0.176 | -220.8 | 0.161 / 0.006 |
| tt_125 | 0.285 | -270.3 | 0.268 / 0.008 |
| ss_rh_m40 | 0.087 | -171.3 | 0.078 / 0.005 |
| ss_rh_27 | 0.148 | -207.2 | 0.125 / 0.007 |
| ss_rh_125 | 0.244 | -257.1 | 0.212 / 0.009 |
| ss_rl_m40 | 0.105 | -164.3 | 0.092 / 0.004 |
| ss_rl_27 | 0.183 | -197.7 | 0.175 / 0.005 |
| ss_rl_125 | 0.304 | -244.2 | 0.288 / 0.007 |
| ff_rh_m40 | 0.107 | -204.6 | 0.090 / 0.006 |
| ff_rh_27 | 0.170 | -243.3 | 0.152 / 0.007 |
| ff_rh_125 | 0.269 | -295.7 | 0.237 / 0.010 |
| ff_rl_m40 | 0.132 | -197.2 | 0.124 / 0.005 |
| ff_rl_27 | 0.211 | -233.6 | 0.199 / 0.005 |
| ff_rl_125 | 0.337 | -282.5 | 0.334 / 0.008 |

It draws 0.09 to 0.34 uA in an op and at most 0.33 uA at the end of a start-up run, under 1 uA
at every corner, and no code brings Vref within 164 mV of the target. In dc the start-up has no
part in this (x has no source): the ops' current is the state that Newton reaches from the
nodeset. With MSI gated by pc the same copy drew 0.09 to 0.73 uA in an op.

## Start-up

benches/bmr/startup.sp trims first (the shared search, in ops at 1.8 V), then runs a transient
from the zero-current state (`uic`, every node at 0 V: an .ic overrides dut.inc's nodeset,
which a `uic` run would otherwise start from) with VDD ramped from 0 to 1.8 V in tramp, 1 us
and 1 ms, as the rows say; startup_measure.inc reads t_settle_us (the first sample back inside
1 % of the trimmed Vref after the last one outside, less tramp: late by at most one step, never
early) and i_end_ua. The largest step is tramp / 2000 or 50 ns, whichever is longer. tests/startup_bench.test
holds the measure to waveforms worked out in the test (a late entry, an entry before the ramp
ends, none at all, an exit through the upper edge, two excursions in either order of size) and
voids a run with a node out of its band, a missing node or a missing input.

**Why the first start-up was slow.** With MSI gated by pc (the schematic until this study),
the 1 us runs took up to 31.41 us at ss_rh_m40, 10 of the 30 runs over the 10 us limit
(`signoff sim signoff/bmr.toml startup --schematic` at commit bb6a3bd), and the 1 ms run at
ss_rh_m40 11.6 us past its ramp. A transient of that deck at ss_rh_m40 with the nodes printed:
MSI lifts vg to about 0.49 V within the ramp, then pc falls to about 1.1 V as M2 starts to
conduct, and MSI's gate drive (pc - vg) stays under its threshold from then on. The core
then drifts at 10 to 70 nA for over 20 us while pg falls from 1.25 to 0.79 V: at such currents
RB drops nothing, the cascode gates sit at pg, and each PMOS of the stack needs its own
threshold (about 1 V at ss, -40 C), so M2's few nA discharge the PMOS gates alone. Once pg
has fallen far enough, the core regenerates in about 2 us.

**Attempts**, each judged at ss_rh_m40 with a 1 us ramp first:

1. MSI as nfet_01v8_lvt, still gated by pc: 27.36 us (a scratch run of the bench's deck at
   ss_rh_m40, not kept); its gate drive still ends within the ramp.
2. A study, not a design: an ideal current source of 20, 50, 100 and 200 nA from VDD into vg,
   held on throughout, beside MSI gated by pc: 13.96, 10.11, 8.01 and 6.41 us (scratch runs at
   ss_rh_m40). About 100 nA kept up through the slow phase is enough; a static source would
   also hold a K = 1 copy and draw for ever, so the injection must last until the core conducts
   and then stop.
3. MSI gated by x, a node that a MiM unit couples to VDD and that MSS, a copy of M1's finger
   with its gate on vg, drains: with a 5 x 5 um unit, 10.81 us at worst (ss_rh_m40; every
   other 1 us run under 10 us, all 30 runs by `signoff sim ... startup --schematic` on a scratch
   tree); x fell under MSI's threshold after about 6 us.
4. The same with a 10 x 10 um unit, the filter's MiM unit: 6.66 us at ss_rh_m40, 6.43 at
   ss_rh_27, 6.24 at ff_rh_m40. With MSI 1 um wide in place of 0.42 um: 10.61 us (5 x 5 um unit)
   and 6.66 us (10 x 10 um): the injection's length counts, not its size.

Kept: 4 with MSI 0.42 um wide. The figures table above gives every run: at most 6.66 us past a
1 us ramp (ss_rh_m40), 0 past every 1 ms ramp. In dc, x has no source, so ops and the ac runs
see MSI off at any corner (its gate at VSS, 0.75 V under its source); it cost the PSRR nothing
(53.7 dB at worst at 1 MHz, 52.6 before) and the trim figures nothing; line moved at tt_m40
only (6.69 to 6.65 mV/V).

A second simulation (benches/review/bmr_startup.tcl: a deck of its own, the trim code given,
no .ic needed as it has no nodeset, ngspice run without signoff's start-up file) reads 4.79 us
at tt_27 (4.80 by ngspice's meas) and 6.64 us at ss_rh_m40 (6.66 by meas), against the bench's
4.81 and 6.66 us.

The fault startup_open (tests/faults/startup_open.patch: MSI's drain opened) is caught on the
schematic by both entries in every sign-off: no run enters the band (60 us at every corner and
ramp), and the supply current at the end stays at 0.0004 uA at most.

## Views

views/bmr.sym is the reference's xschem symbol: `make views` writes it from the ports of .subckt
bmr (tools/write_symbol.tcl) into build/views/, and signoff's rebuilt check holds the committed
copy equal to it. VDD on top, VSS below, TRIM0 to TRIM5 on the left, VREF and IBIAS on the
right; a primitive, so an instance netlists as `x1 VDD VSS VREF IBIAS TRIM0 ... TRIM5 bmr` and
the user includes design/bmr/bmr.spice. tests/symbol.test has xschem netlist an instance with
a pin on every pin of the symbol and holds the line to the .subckt's order; a copy with VREF
and IBIAS swapped fails it. LEF, the Verilog-A model and the datasheet are not written yet.

## Time of one run

Each the whole `signoff sim signoff/bmr.toml BENCH --corner CORNER --schematic` under `taskset -c
7`: op 1.9 s at tt_27 (about 13 ops: the search and the middle code), trim 8.6 s at tt_27 and
19 s at ss_rh_m40 (64 ops, more of them retried with gmin stepping at -40 C), line 2.0 s and
psrr 2.0 s at tt_27; tc 4.1 s at tt_27 and 4.7 s at ss_rh_27 (the search and 34 ops); startup
20.7 s at tt_27 and 22.4 s at ss_rh_m40 (the search and both ramps). The whole `signoff run
signoff/bmr.toml` is in docs/budget.md.
