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
- **PMOS mirror**: M3 (into M1), M4 (from M2), pfet W 2 um, L 2 um, with cascodes M3C and M4C
  (W 4 um, L 1 um). The cascodes bias themselves: M2's current flows from M4C's drain (pg, the
  main gates) through RB (two long units of res_xhigh_po, about 117 kOhm) to pc (the cascode
  gates, M2's drain). At 1.6 V the main PMOS keep their drain-source drop with the cascode gates
  a constant I RB below the main gates, at every corner.
- **R and the trim ladder**: 26 fixed units and six segments of 1, 2, ..., 32 units of
  res_xhigh_po (W 2.85 um, L 1.06 um, 806 Ohm at tt_27), each segment shorted by an nfet switch
  (four fingers of 5 um by 0.15 um, about 30 Ohm) while its TRIMk is high. The ladder's LSB end
  sits on VSS, where the switches have their full gate drive. Vref rises with the code.
- **Start-up**: MSI, an nfet (W 0.42 um, L 1 um) from VDD into vg with its gate on pc: while the
  core is off, pc sits near VDD and vg near VSS, so MSI feeds M1 until M2 pulls pc down; once
  on, pc lies below vg and MSI is off. No static branch.
- **IBIAS**: M6 and M6C, a cascoded copy of M4. **Output**: VREF = V(vg) behind five long units
  of res_xhigh_po (about 292 kOhm) and ten 10 x 10 um cap_mim_m3_1 units (2 pF), a pole near
  270 kHz.

### What was tried first

Each attempt below was a scratch transient of the schematic (60 us from the zero-current state,
1 us supply ramp, middle code), not kept; the circuit above is the one that passed them all.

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

`signoff run signoff/bmr.toml` (schematic; trimmed code from the trim bench's log, Vref at code
32 from op's vref_mid_mv, the hand analysis's from docs/analysis.md):

| corner | itotal (uA) | trimmed code | vref_err (mV) | largest step (mV) | Vref at code 32, schematic / hand analysis (mV) |
|---|---|---|---|---|---|
| tt_m40 | 4.87 | 37 | +0.05 | 3.67 | 739.8 / 726.5 |
| tt_27 | 6.60 | 40 | +0.42 | 4.13 | 727.9 / 715.8 |
| tt_125 | 8.33 | 38 | -1.21 | 4.78 | 726.8 / 716.6 |
| ss_rh_m40 | 3.58 | 32 | +0.05 | 3.51 | 750.0 / 733.9 |
| ss_rh_27 | 5.16 | 38 | +0.73 | 4.32 | 735.9 / 720.2 |
| ss_rh_125 | 6.91 | 38 | +0.76 | 4.58 | 730.8 / 716.1 |
| ss_rl_m40 | 3.57 | 12 | -0.17 | 3.32 | 785.3 / 775.7 |
| ss_rl_27 | 5.15 | 20 | +0.49 | 4.08 | 781.0 / 774.9 |
| ss_rl_125 | 6.91 | 20 | +0.85 | 5.35 | 793.2 / 791.9 |
| ff_rh_m40 | 6.39 | 52 | -0.87 | 3.49 | 701.5 / 685.8 |
| ff_rh_27 | 8.36 | 54 | +1.22 | 4.10 | 684.5 / 668.1 |
| ff_rh_125 | 10.12 | 53 | -0.63 | 5.23 | 674.8 / 657.3 |
| ff_rl_m40 | 6.41 | 39 | -0.54 | 3.69 | 733.0 / 723.7 |
| ff_rl_27 | 8.26 | 40 | -0.14 | 4.06 | 724.6 / 717.3 |
| ff_rl_125 | 10.15 | 37 | -0.10 | 4.97 | 729.9 / 725.1 |

- itotal 3.57 uA (ss_rl_m40) to 10.15 uA (ff_rl_125), inside 1 to 20 uA; the hand analysis
  predicted 3.57 to 10.13 uA.
- vref_err within -1.21 mV (tt_125) and +1.22 mV (ff_rh_27), against +/- 10 mV.
- trim_step at most 5.35 mV (ss_rl_125, over every code), against 10 mV. The trimmed codes run
  from 12 (ss_rl_m40) to 54 (ff_rh_27) of 0 to 63: 9 codes of margin at the top, 12 at the
  bottom.
- vref_sigma (stretch): 8.05 mV, the untrimmed Vref at code 32 over 40 mismatch samples at tt_27.
- The hand analysis's Vref at code 32 lies 1 to 17 mV below the schematic's; its steps are three
  to four times the schematic's at the least R (docs/analysis.md, "The ladder chosen").

## Benches and their rules

- benches/bmr/trim_search.inc: the search shared by every trimmed bench (design review R18):
  both end codes, then bit by bit from the MSB, then the codes beside the one found (widened
  while the steps are not monotone), keeping the least |Vref - vtarget|. Tested on stand-in
  circuits (tests/trim_search.test).
- Each TRIM bit is a VCVS from the VDD node (high) or on VSS (low), stepped with `alter`
  (design review R3; second review, case 1); tests/bmr.test fails a deck that ties a bit to a
  fixed level or uses alterparam or reset.
- A `.nodeset` names only ports and the nets that the layout will label in its top cell: vg, pg,
  pc, ns and the ladder's r5, r4, r3; the decks list them (bmr_nets) and tests/bmr.test holds
  every nodeset to the list (design review R17). With only vg, pg and pc in the nodeset the trim
  bench at ff_rl_m40 reached, at code 42, an op with pc at -0.47 V and ns at -0.50 V; the node
  check voided the run. The ladder nets in the nodeset removed it at every corner.
- After every op a deck voids its run when a node of bmr_nets lies below -50 mV or above VDD +
  50 mV (benches/bmr/node_check.inc and the search's own check).
- op.sp: itotal_ua at the trimmed code, IBIAS loaded by an nfet diode; vref_mid_mv at code 32.
  trim.sp: every code; vref_err_mv at the code nearest vtarget, step_mv the largest step.

## The K = 1 copy (design review R14)

The fault k_one (tests/faults/k_one.patch: K = 1 in sizes.tcl, M2 with two fingers) is caught on
the schematic by both entries in every sign-off. The copy, held only by the start-up's trickle,
`signoff sim signoff/bmr.toml op --schematic` and `... trim --schematic` on a patched copy of
this tree:

| corner | itotal (uA) | trimmed Vref error (mV) |
|---|---|---|
| tt_m40 | 0.110 | -183.3 |
| tt_27 | 0.181 | -219.4 |
| tt_125 | 0.508 | -234.4 |
| ss_rh_m40 | 0.089 | -170.3 |
| ss_rh_27 | 0.152 | -206.1 |
| ss_rh_125 | 0.394 | -227.7 |
| ss_rl_m40 | 0.108 | -163.4 |
| ss_rl_27 | 0.187 | -196.9 |
| ss_rl_125 | 0.441 | -221.2 |
| ff_rh_m40 | 0.111 | -203.2 |
| ff_rh_27 | 0.181 | -240.5 |
| ff_rh_125 | 0.601 | -245.3 |
| ff_rl_m40 | 0.137 | -195.9 |
| ff_rl_27 | 0.221 | -231.7 |
| ff_rl_125 | 0.665 | -239.7 |

It draws 0.09 to 0.66 uA in all, under 1 uA at every corner, and no code brings Vref within
163 mV of the target.

## Start-up, a first record

The start-up bench comes later. benches/review/bmr_startup.tcl runs one transient from the
zero-current state (every node at 0 V, no nodeset: ngspice would start a `uic` transient from
it), VDD ramped 0 to 1.8 V in 1 us, at the trimmed code:

| corner | code | t_settle past the ramp (us) | supply current at 60 us (uA) |
|---|---|---|---|
| tt_27 | 40 | 13.44 | 6.595 |
| ss_rh_m40 | 32 | 36.78 | 3.569 |

Both are over the specification's 10 us. The core starts at every corner, but slowly: once the
ramp ends, MSI's gate (pc) falls as M2 starts to conduct, so its injection fades while the
currents are still tens of nA, and the core's own regeneration at such currents is slow, most
at -40 C where the PMOS thresholds near 1 V. The start-up bench's issue takes this up
(signoff/pending, bmr:spec:startup).

## Time of one run

Measured alone under `taskset -c 2`, each at tt_27 with signoff's header: op 1.7 s (about 13
ops: the search and the middle code); trim 15 s (64 ops). The whole `signoff run
signoff/bmr.toml` is in docs/budget.md.
