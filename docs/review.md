# Design review table

One row for each finding of the plan's design review (R1 to R13, then its second and third
rounds, R14 to R23), then the cases of the second review. "CI run" means `HOME=$(mktemp -d) bash
.ci/run` on a fresh clone of the commit named. Where a row names none, it is commit 1c835e7
(issue 3: the differential pair and the fault poly_diff); its figures, those of the run that
closed issue 2 and those of the sign-off run of the resistor and MiM arrays (issue 4) are in
docs/prims.md.

| # | What it asks of the project | Test or run that shows it | State |
|---|---|---|---|
| R1 | signoff/pending holds a signoff key (NAME:CHECK:ITEM) only for an item that fails now; every other unbuilt part has a `brief:PART` key with its reason | `signoff run signoff/prims.toml` on the tree that closes issue 4 ends SIGNOFF PASS with no prims row left on signoff/pending: res_taps and mim_ratio, met at all fifteen corners, lost their rows in that commit (the run with the rows still there failed: "nothing fails under the pending row ... remove the row"), and the arrays lost their brief rows; earlier, pair_offset went the same way in issue 3; CI prints the file | met |
| R2 | one meaning for each make target: `build` draws and writes only; `all` = deps, build, sign-off; `check` (CI) = deps, build, test, sign-off of every configuration, print signoff/pending; faults build with `make build` | CI run: .ci/run calls `make check`, which runs those steps in that order and fails on SIGNOFF FAIL or ERROR | met for the prims configuration; the ring check joins `check` with its part |
| R3 | TRIM bits as voltage sources stepped with `alter`; bit-by-bit search in every trimmed bench but trim; each bench timed before the budget relies on it | every deck of benches/bmr/ includes dut.inc, which drives each TRIM bit with a VCVS from the VDD node (high) or on VSS (low), stepped with `alter`; tests/bmr.test fails a deck with a bit on a fixed source, from another node, undriven, or with alterparam or reset; op, line, psrr, tc, startup and trim_mc trim with the one search, benches/bmr/trim_search.inc, and trim steps every code; each timed (docs/bmr.md, docs/budget.md) | met for every bench of the reference, each timed (docs/budget.md) |
| R4 | start-up figure as the lock defines it, with cases for both ramps and a stuck core | benches/bmr/startup.sp at both ramps of the rows (1 us and 1 ms) from the zero-current state; its measure (startup_measure.inc) is held by tests/startup_bench.test to waveforms worked out in the test, a run that never enters the band among them (it prints its length past the ramp, 60 us). A stuck core: the fault startup_open (MSI's drain opened) reads 60 us and at most 0.0007 uA at the end at every corner and ramp, caught by both entries. On the schematic (the CI run of 50cc346): at most 7.02 us (ss_rh_m40, 1 us ramp), i_end 3.41 uA at least; a second simulation (benches/review/bmr_startup.tcl) reads 4.92 and 6.94 us at tt_27 and ss_rh_m40 against the bench's 4.97 and 7.02 (docs/bmr.md). At the sf and fs crossings at most 7.12 us, and 7.32 us at ss_rh_m40 with the supply ramped to 1.6 V (the crossings run of 19ccd1b) | met on the schematic; open: bmr:spec:startup, bmr:spec:startup_current (no layout) |
| R5 | two fault entries startup_open (spec:startup) and startup_open_current (spec:startup_current) | tests/faults/startup_open.patch opens MSI's drain in bmr.spice; the entries startup_open (spec:startup) and startup_open_current (spec:startup_current), build = "make build", are caught in every `signoff run signoff/bmr.toml`: no run enters the band, and the current at the end stays at 0.0007 uA at most (docs/bmr.md) | met on the schematic; the entries and the patch move to the layout with it (brief:fault_startup_open) |
| R6 | the poly_diff patch moves drawn poly within 0.075 um of diffusion in a proc's geometry, build = "make build" | tests/faults/poly_diff.patch moves the inner edge of every contact head that mosrow draws (lone fingers and end dummies) 0.08 um nearer the diffusion, so NMOS heads wider than their finger come 0.03 um from it; the [[fault]] poly_diff in signoff/prims.toml has build = "make build" and fails = "drc"; CI run: the faults check passes, the copy caught by drc with eight Magic poly.4 errors on mirror_n_1to4_w0p42_l0p15_f2 | met |
| R7 | the 1:4 pattern derived from K, never given apart from it; build = "make build" for k_one; a start-up that cannot hold a K = 1 core above 1 uA | the mirror derives its finger pattern from its ratio (lib/centroid_pattern.tcl; tests/all.tcl checks 1:1, 1:2 and 1:4, and tests/mirror.test patterns of two to four devices in both rows); tests/faults/k_one.patch sets K = 1 in sizes.tcl and bmr.spice, and the entries k_one_itotal and k_one_vref_err, build = "make build", are caught in every `signoff run signoff/bmr.toml`; the K = 1 copy draws 0.017 to 0.058 uA in an op at the fifteen corners (docs/bmr.md) | met on the schematic; the entries move to the extracted rows with the layout (brief:fault_k_one) |
| R8 | loop gain measured two ways outside sign-off, as schematic-level comparisons | the hand analysis gives equation (11), 0.667 at K = 4 and 1 at K = 1 (tests/analysis.test, analysis-loop-gain-k4 and analysis-k1-no-current); benches/review/bmr_loop_gain.tcl measures the schematic two ways outside sign-off: equation (10) with the op's gm, 0.654 to 0.730 (0.578 to 0.646 with M2's body effect), and a copy of bmr.spice that it writes with M2's gate split, 0.564 to 0.628, at tt_27, ss_rh_m40 and ff_rh_125 (docs/bmr.md); both are schematic-level comparisons, not pass marks | met on the schematic |
| R9 | about 2.5 uA a branch at tt_27; a table of trimmed current at every corner; ss at -40 C above 1 uA | the CI run of 50cc346: the schematic draws 3.40 uA (ss_rh_m40) to 9.94 uA (ff_rh_125) trimmed, three branches (M1, M2, the IBIAS copy; both sides' cascodes bias themselves, the start-up has no static branch); the hand analysis predicted 3.53 to 10.16 uA (docs/analysis.md, docs/bmr.md) | met on the schematic; bmr:spec:itotal waits for the layout |
| R10 | about 7 trim bits (or thermometer MSBs), switch Ron scaled with its segment or negligible, every code stepped at every corner | the schematic's ladder: a conductance ladder of 132 units of res_xhigh_po (W 0.35 um, L 9.85 um, 72.4 kOhm at tt_27), a fixed part of 51.2 LSB and seven switched branches of 1 to 64 LSB, each switch two fingers of 5 um by 0.15 um (75.9 Ohm at tt_27, 0.10 % of a unit, benches/review/ladder_switch_ron.sp); the trim bench steps all 128 codes at every corner: the largest step is 3.73 mV (ss_rl_125), the trimmed codes 20 to 101 (the CI run of 50cc346, docs/bmr.md). The ladder is drawn as one folded array of twelve chains, res_w0p35_l9p85_u132_ladder_rows3_ring, and its seven switches as the switch row switch_n_w5_l0p15_f2_c7_ladder. The test cell ladder_w0p35_l9p85_bits7 holds both as sub-cells, wired as the reference will wire them, and is extracted with "rc". Its resistance from NS to VSS lies within 0.175 to 0.237 % of the schematic's ladder at ten codes at every corner (benches/prims/ladder.sp, the project's row ladder_r, 1 %; the CI run of 8e540b6, docs/prims.md) | met on the schematic and in the drawn ladder |
| R11 | an LSB of about 5 to 6 mV at the steepest corner | the trim bench's largest step over every code is 3.73 mV and the least of the corners' largest 1.22 mV, and the trimmed error lies within -0.50 and +0.96 mV at every corner (the CI run of 50cc346, docs/bmr.md). Under mismatch (benches/bmr/trim_mc.sp, 30 samples a corner, all 450 runs solved) mean +/- 3 sigma lies within -2.49 and +2.65 mV, sigma 0.86 mV at most (ss_rl_125). Three other ladders were tried with trim_mc and not kept (docs/bmr.md, the trim ladder) | met on the schematic; bmr:spec:vref_err_mc waits for the layout |
| R12 | the schematic, layout and next-release work split into issues of a day or so | issues 3 and 4 each take one step of the plan's order of work | not built yet for the reference's issues |
| R13 | parasitics "rc" on every cell with MOS devices, "c" on the passive arrays; [[rebuilt]] holds LEF and symbol only | the case did not arise: Magic's resistance extraction runs on every resistor and MiM array of the sweep (seven and eight cells, 3 to 4 s for all in `signoff run --only pex`, 2026-12-25), so signoff/prims.toml gives every cell "rc" (thirty-five then, fifty-five with the sub-cells of issue 18), as the specification's heading asks ("after extraction with wire resistance"), and pex passes on each; res_taps and mim_ratio are met with it. With "c" on the arrays (an earlier run of the same tree) the figures moved by under 0.03% (docs/prims.md). "c" stays the fallback for an array on which rc fails, with a 'tool:' row. The ladder test cell, resistors and MOS switches together in one hierarchy, passes pex with "rc" as well, and its bench reads the wiring's share of R (docs/prims.md, the ladder test cell). [[rebuilt]] in signoff/bmr.toml holds the reference's xschem symbol (views/bmr.sym, written by `make views`); LEF comes with the layout, and the datasheet is not written yet | met for the primitives and the symbol; open: brief:lef, brief:datasheet |

## Second round (R14 to R18)

| # | What it asks of the project | Test or run that shows it | State |
|---|---|---|---|
| R14 | a start-up that injects only a trickle while the core is off and nothing once on, sized so that a K = 1 copy draws under 1 uA at every corner; the K = 1 copy recorded at all fifteen corners before any layout | the aim is met by another means than a trickle: MSI is gated by x, a node that a MiM unit carries up with VDD and a copy of M1's finger drains once the core conducts, so the injection lasts through the core's slow phase and then ends (a trickle gated by pc faded within the ramp and took 31.4 us at ss_rh_m40; docs/bmr.md, start-up, four attempts). Once on, x sits at VSS and MSI is off; in dc nothing lifts x. The K = 1 copy (tests/faults/k_one.patch) draws 0.017 to 0.058 uA in an op at the fifteen corners, and none of the codes its trim bench reads brings Vref within 240 mV of the target (docs/bmr.md, the faults check of the CI run of 50cc346). The 10 us start-up is met on the schematic: at most 7.02 us | met on the schematic |
| R15 | the ring check walks the hierarchy first and lists the sky130_fd_sc_hd uses with their boxes (a use whose .mag is not found fails), flattens the rest without them, takes every tap region as a ring by its geometry (it must enclose a hole), then judges devices and overlaps | checks/ringcheck.tcl with its procs in checks/ringcheck/ does so, on a grid of the shapes' own edges; tests/ringcheck.test passes every case the plan lists: a buffer and its tap cell beside a guarded nfet (pass), the buffer inside the ring and over its edge by 5 nm (fail), just outside (pass), a ring labelled only in a sub-cell (pass), a missing sky130_fd_sc_hd .mag (fail), gaps at a side, a corner, 5 nm wide and bridged by li and metal1 (fail), an nfet outside, a pfet in a P-tap ring (fail), two rings with either one open (the open one named), no ring, a missing and a garbled .mag (fail). `make ringcheck` passes on the 41 guarded cells of the sweep (23 before the sub-cells of issue 18), the ladder test cell judged through its two sub-cells. The fault ring_tap_gone: in a patched copy rebuilt with `make build` (2026-12-25), `make ringcheck` failed on every guarded cell ("fail: open ring"), while `signoff run --only drc,lvs,pex,spec` passed lvs, pex and spec on all 35 cells and failed drc on two only, pair_n_w8_l2_f16 (LU.2) and pair_p_w8_l2_f12 (LU.3), where the missing side leaves diffusion over 15 um from a tap; the [[fault]] entry in signoff/prims.toml runs it in every sign-off | met for the primitives; the tile and the reference join `make ringcheck` when they exist |
| R16 | characterise one drawn R unit at all fifteen corners with the resistor corner files included; a test fails if R at ss_rh_27 equals R at tt_27; print the largest step over every code at every corner | analysis/kit_params.tcl loads each corner as signoff does, with the rescap files of its res corner: the 72.44 kOhm ladder unit of tt_27 reads 83.30 kOhm at ss_rh_27 and 61.58 at ss_rl_27 (analysis/kit_params.txt; tests/analysis.test, analysis-r-corner-ss-rh, and analysis-kit-params-current, which reruns the generator); `make analysis` prints the largest step over every code at every corner: 2.87 mV at worst (ss_rl_125) by the equations, where the schematic's trim bench reads 3.73 mV at worst at the same corner (docs/analysis.md) | met; the steps are signed off on the schematic's figures |
| R17 | nodesets only on ports or on nets that the layout labels in its top cell, listed in the deck; after each op a deck voids its run when a node lies below -50 mV or above VDD + 50 mV | every deck of benches/bmr/ lists bmr_nets (vg, pg, pc, nc, d1 and d2 beside the ports) in dut.inc and sets nodesets only on vg, nc, d1 and d2; tests/bmr.test fails a nodeset on any other net and one on a net of the ladder (R21); the check of every op (benches/bmr/op_check.inc, after every op of every bench and of tc's sweep) tries an op again with gmin stepping, then source stepping, then a transient op of 100 us in 100 ns steps when a net of bmr_nets lies outside -50 mV to VDD + 50 mV, the start-up's x more than 50 mV from VSS, VREF and vg more than 1 mV apart, or the current under 1 uA, and voids the run when a net stays off; tests/trim_search.test plants each just inside and just past its limit. startup checks every sample of its transient (benches/bmr/startup_measure.inc; tests/startup_bench.test) | met for op, trim, trim_mc, line, psrr, tc and startup |
| R18 | the search keeps the code of least \|Vref - vtarget\| among the one found bit by bit and its neighbours, widened where the steps are not monotone; tested on stand-ins that rise and fall with the code | benches/bmr/trim_search.inc: code 0, the middle code, the top code only where the target lies past it, then codes read off the line through a code on each side, then the codes beside the two found, widened where the steps are not monotone, keeping the least \|Vref - vtarget\|; tests/trim_search.test on stand-ins that rise and fall, a target nearer the upper of two codes, a backward carry that needs the widened window, a tie, targets just inside and just past each end, and bad input; every trimmed bench uses it, and in the CI run of 50cc346 it kept the trim bench's nearest code at all fifteen corners | met |

## Third round (R19 to R23)

| # | What it asks of the project | Test or run that shows it | State |
|---|---|---|---|
| R19 | M2's column VSD4 + VSG4C + VDS2C + VDS2 + V(ns) budgeted at 1.6 V at sf_rh_m40 and ff_rh_125, pc moved with the PMOS side (short mains, wide cascodes); the headroom table at every corner and crossing, and line at the crossings | PMOS mains W 4 um, L 1 um and cascodes W 8 um, L 0.5 um (design/bmr/sizes.tcl). benches/review/headroom.sp with bmr_headroom.tcl gives every device at least 35.6 mV into saturation at 1.6 V at the fifteen corners and the eight sf and fs crossings (M6 at ss_rl_m40), M2C 47.7 mV at sf_rh_m40; line reads 0.70 to 1.17 mV/V at the eight crossings (benches/review/crossings.toml on a clean clone of 19ccd1b, docs/bmr.md, the crossings) and 0.63 to 1.38 mV/V at the fifteen corners in the CI run of 50cc346. The same run meets every row of op, line, startup, trim and psrr at the crossings, and of op and startup at 1.6 and 2.0 V at ss_rh_m40 and ff_rl_125, with op and startup trimmed at 1.8 V. tests/headroom.test holds the script to logs with a margin just past and just inside 30 mV; benches/review/headroom.sp also reads M6's and M2's VDS from the node voltages within 0.07 mV of the devices' own at three corners, and shows the model's VDSAT at 2.8 to 4.5 UT in weak and moderate inversion, so by a 4 UT rule M6 keeps 11 mV at ss_rl_m40 (docs/bmr.md) | met on the schematic; bmr:spec:line waits for the layout |
| R20 | M1C's drain on vg, its gate on nc, its source on M1's drain; M3C feeds nc; the headroom script flags V(nc) = V(vg) | design/bmr/bmr.spice wires M1C and RBN so, and tests/bmr.test holds it to sizes.tcl; bmr_headroom.tcl flags a corner where V(nc) and V(vg) lie within 1 mV (tests/headroom.test, 1.001 mV and -1.001 mV not flagged, 0.999 mV flagged); V(nc) - V(vg) runs from 31.6 mV (fs_rl_m40) to 153.3 mV (sf_rh_125) | met on the schematic |
| R21 | the ladder_short patch from ns to VSS across the whole R; ns and the ladder's joints out of bmr_nets and the nodesets; all 450 trim_mc runs solving without them; the three ladder_short entries caught in CI | bmr_nets holds the ports, vg, pg, pc, nc, d1 and d2, and the nodeset vg, nc, d1 and d2 (benches/bmr/dut.inc); tests/bmr.test finds the ladder's nets in bmr.spice and fails a deck that probes or guides one of them (bmr-decks-name-no-ladder-net, bmr-ladder-net-in-nets-fails, bmr-ladder-net-in-nodeset-fails); all 450 trim_mc runs of the CI run of 50cc346 solved, none void. The fault itself needs the layout | met for the nets and the runs; open: brief:fault_ladder_short |
| R22 | two resistor arrays for the bias resistors (rb; rbn_filter with vg a tap), or an open joint in resarray; LVS of the sub-cells and of the top | RB is the array res_w0p69_l12p16_u1_ring, and RBN with the filter's R the array res_w0p69_l12p16_u9_tap1_rows3_ring, nc at LO, vg at T1, VREF at HI. Both pass drc, lvs and pex and meet res_taps at every corner (at most 0.010 and 0.0064 %). resarray also takes -chains, chains with an open joint between them, shown by res_w2p85_l3_u12_chains3_rows2 and the ladder (the CI run of 8e540b6, docs/prims.md). The top's LVS comes with the layout | met for the sub-cells; open: brief:bmr_layout |
| R23 | each extracted bench timed at tt_27 before the whole run, the total projected for 2 cores with faults; benches made cheaper, never run at fewer corners, samples, codes or faults | no layout yet. On the schematic the benches were made cheaper: the search runs the middle code first and then interpolates (6 to 8 ops where about twelve were), every bench drops its op plots between ops, startup steps at tramp / 1000 or 100 ns, and the trim bench stops on a core that holds no current; in the CI run of 61f86f9 on 2 cores the bmr sign-off took 29.4 minutes and the whole CI 34m44s (docs/budget.md) | met on the schematic; the extracted benches are not timed yet (brief:bmr_layout) |

## Second review (cases in the plan)

Each case was tried with the shortest run that shows it, where a part exists to run.

1. **TRIM held at a fixed 1.8 V hides supply sensitivity through the ladder switches.** Held for
   the plan. A one-device run (benches/review/switch_ron.sp, an nfet_01v8 W = 1 um, L = 0.15 um
   switch at ff, 125 C, source at 0.2 V) gives Ron = 1276, 1072 and 950 ohm at a gate drive of
   1.6, 1.8 and 2.0 V: a fall of 30% of the 1.8 V value across the line bench's range, as the
   case estimates. Rule for the reference's benches and tile: each high TRIM bit is driven from
   the swept, ramped or ac-driven VDD node and each low bit from VSS, the code chosen with
   `alter` on a control source. Built: benches/bmr/dut.inc drives every bench so, and the
   line study (docs/bmr.md) shows the share: with the high bits on a fixed 1.8 V the worst line
   figure moved from 11.64 to 11.33 mV/V at ff_rh_125 on the schematic before the redesign, and
   moves from 0.716 to 0.654 mV/V there on the present one.
2. **The shared-diffusion mirror cannot form M1 and M2, whose sources differ.** Held for the plan,
   and fixed: the mirror has a `-split 1` option, a source port for each device (SA, SB), the
   diffusion broken between unlike units, and each end dummy tied to the source of the unit
   beside it. The 1:4 instance mirror_n_split_1to4_w1_l4_f2 is in the sweep, signed off with
   drc, lvs and pex in every CI run, held to mirror_ratio at fifteen corners, and is the
   mirror_sigma instance; tests/all.tcl checks its netlist's ports and source pins.
3. **Resistor tap accuracy signed off without wire resistance.** Held for the plan: the lock's
   heading asks for every instance "after extraction with wire resistance", and R13 gives the
   passive arrays "c". The case's figure is arithmetic on the kit's sheet resistances (2128 of
   8128 ohm at the first tap, 26.2% against 25%); no array exists yet to simulate. Rule for the
   resistor array: extract it with "rc" in a test cell that includes its NMOS trim switches; if
   Magic's resistance extraction fails there, res_taps stays pending with a 'tool:' reason.
   Built: every resistor array of the sweep is extracted with "rc" (R13) and its leads are
   metal1 and metal2, not li; res_taps reads at most 0.32% (res_w2p85_l3_u12_chains3_rows2,
   ss_rl_125). The test cell ladder_w0p35_l9p85_bits7 holds the reference's ladder array and
   its NMOS switch row as sub-cells, wired as the reference will wire them, and signoff extracts
   it with "rc" (Magic's resistance extraction ran). benches/prims/ladder.sp reads its
   resistance from NS to VSS at ten codes beside the schematic's own ladder, copied out of the
   reference's schematic by benches/prims/ladder_schematic.tcl: it lies within 0.175 to
   0.237 % of it at every corner, under the project's row ladder_r of 1 %
   (the CI run of 8e540b6). A conductance ladder has no trim taps between its ends: its
   trimmed quantity is the resistance at each code, so that is the figure held here, at the
   limit of res_taps, in place of a tap voltage. The ladder array's own joints are held to
   res_taps as well, with "rc": 0.063 % at worst (ss_rl_125). brief:res_taps_rc left
   signoff/pending on these two.
