# Design review table

One row for each finding of the plan's design review (R1 to R13), then the cases of the second
review. "CI run" means `HOME=$(mktemp -d) bash .ci/run` on a fresh clone of commit 1c835e7
(issue 3: the differential pair and the fault poly_diff); its figures, those of the run that
closed issue 2 and those of the sign-off run of the resistor and MiM arrays (issue 4) are in
docs/prims.md.

| # | What it asks of the project | Test or run that shows it | State |
|---|---|---|---|
| R1 | signoff/pending holds a signoff key (NAME:CHECK:ITEM) only for an item that fails now; every other unbuilt part has a `brief:PART` key with its reason | `signoff run signoff/prims.toml` on the tree that closes issue 4 ends SIGNOFF PASS with no prims row left on signoff/pending: res_taps and mim_ratio, met at all fifteen corners, lost their rows in that commit (the run with the rows still there failed: "nothing fails under the pending row ... remove the row"), and the arrays lost their brief rows; earlier, pair_offset went the same way in issue 3; CI prints the file | met |
| R2 | one meaning for each make target: `build` draws and writes only; `all` = deps, build, sign-off; `check` (CI) = deps, build, test, sign-off of every configuration, print signoff/pending; faults build with `make build` | CI run: .ci/run calls `make check`, which runs those steps in that order and fails on SIGNOFF FAIL or ERROR | met for the prims configuration; the ring check joins `check` with its part |
| R3 | TRIM bits as voltage sources stepped with `alter`; bit-by-bit search in every trimmed bench but trim; each bench timed before the budget relies on it | every deck of benches/bmr/ includes dut.inc, which drives each TRIM bit with a VCVS from the VDD node (high) or on VSS (low), stepped with `alter`; tests/bmr.test fails a deck with a bit on a fixed source, from another node, undriven, or with alterparam or reset; op, line, psrr, tc, startup and trim_mc trim with the one search, benches/bmr/trim_search.inc, and trim steps every code; each timed (docs/bmr.md, docs/budget.md) | met for every bench of the reference, each timed (docs/budget.md) |
| R4 | start-up figure as the lock defines it, with cases for both ramps and a stuck core | benches/bmr/startup.sp at both ramps of the rows (1 us and 1 ms) from the zero-current state; its measure (startup_measure.inc) is held by tests/startup_bench.test to waveforms worked out in the test, a run that never enters the band among them (it prints its length past the ramp, 60 us). A stuck core: the fault startup_open (MSI's drain opened) reads 60 us and at most 0.0004 uA at the end at every corner and ramp, caught by both entries; the K = 1 copy ends its start-up runs under 0.34 uA. On the schematic: at most 6.66 us (ss_rh_m40, 1 us ramp), i_end 3.59 uA at least; a second simulation (benches/review/bmr_startup.tcl) agrees within 0.02 us at tt_27 and ss_rh_m40 (docs/bmr.md) | met on the schematic; open: bmr:spec:startup, bmr:spec:startup_current (no layout) |
| R5 | two fault entries startup_open (spec:startup) and startup_open_current (spec:startup_current) | not built yet | open: brief:fault_startup_open, brief:fault_startup_open_current |
| R6 | the poly_diff patch moves drawn poly within 0.075 um of diffusion in a proc's geometry, build = "make build" | tests/faults/poly_diff.patch moves the inner edge of every contact head that mosrow draws (lone fingers and end dummies) 0.08 um nearer the diffusion, so NMOS heads wider than their finger come 0.03 um from it; the [[fault]] poly_diff in signoff/prims.toml has build = "make build" and fails = "drc"; CI run: the faults check passes, the copy caught by drc with eight Magic poly.4 errors on mirror_n_1to4_w0p42_l0p15_f2 | met |
| R7 | the 1:4 pattern derived from K, never given apart from it; build = "make build" for k_one; a start-up that cannot hold a K = 1 core above 1 uA | the mirror derives its finger pattern from its ratio (lib/centroid_pattern.tcl; tests/all.tcl checks 1:1, 1:2 and 1:4); tests/faults/k_one.patch sets K = 1 in sizes.tcl and bmr.spice, and the entries k_one_itotal and k_one_vref_err, build = "make build", are caught in every `signoff run signoff/bmr.toml`; the K = 1 copy draws 0.09 to 0.66 uA (docs/bmr.md) | met on the schematic; the entries move to the extracted rows with the layout (brief:fault_k_one) |
| R8 | loop gain measured two ways outside sign-off, as schematic-level comparisons | the hand analysis gives equation (11), 0.667 at K = 4 and 1 at K = 1 (tests/analysis.test, analysis-loop-gain-k4 and analysis-k1-no-current); benches/review/bmr_loop_gain.tcl measures the schematic two ways outside sign-off: equation (10) with the op's gm, 0.651 to 0.722 (0.574 to 0.639 with M2's body effect), and a copy of bmr.spice that it writes with M2's gate split, 0.569 to 0.630, at tt_27, ss_rh_m40 and ff_rh_125 (docs/bmr.md); both are schematic-level comparisons, not pass marks | met on the schematic |
| R9 | about 2.5 uA a branch at tt_27; a table of trimmed current at every corner; ss at -40 C above 1 uA | `signoff run signoff/bmr.toml`: the schematic draws 3.59 uA (ss_rl_m40) to 10.19 uA (ff_rh_125) trimmed, three branches (M1, M2, the IBIAS copy; the cascodes bias themselves, the start-up has no static branch); the hand analysis predicted 3.57 to 10.13 uA (docs/analysis.md, docs/bmr.md) | met on the schematic; bmr:spec:itotal waits for the layout |
| R10 | about 7 trim bits (or thermometer MSBs), switch Ron scaled with its segment or negligible, every code stepped at every corner | the schematic's ladder: 29 fixed units and 6 binary bits of an 806 Ohm unit, each switch eight fingers of 5 um by 0.15 um (19.6 Ohm at tt_27, benches/review/ladder_switch_ron.sp; with four fingers the carry 47 to 48 stepped 10.3 mV at ss_rl_125); the trim bench steps all 64 codes at every corner: the largest step is 9.88 mV (ff_rh_125), the trimmed codes 15 to 55 (docs/bmr.md). The resistor arrays' rc extraction with their switches is not built yet | met on the schematic; open: brief:res_taps_rc |
| R11 | an LSB of about 5 to 6 mV at the steepest corner | the trim bench's largest step over every code is 9.88 mV, and the trimmed error lies within -1.72 and +1.69 mV at every corner (docs/bmr.md); an LSB near 5 to 6 mV at the steepest corner is what the 10 mV step row leaves room for. Under mismatch (benches/bmr/trim_mc.sp, 30 samples a corner) the kept runs give sigma 1.84 mV at most (ff_rh_125) and errors within -3.13 and +2.90 mV, inside the 3-sigma row's +/- 10 mV; 5 of the 450 runs are void (docs/bmr.md, trim under mismatch) | open: bmr:spec:vref_err_mc/schematic (not measured) |
| R12 | the schematic, layout and next-release work split into issues of a day or so | issues 3 and 4 each take one step of the plan's order of work | not built yet for the reference's issues |
| R13 | parasitics "rc" on every cell with MOS devices, "c" on the passive arrays; [[rebuilt]] holds LEF and symbol only | the case did not arise: Magic's resistance extraction runs on every resistor and MiM array of the sweep (seven and eight cells, 3 to 4 s for all in `signoff run --only pex`, 2026-12-25), so signoff/prims.toml gives all thirty-five cells "rc", as the specification's heading asks ("after extraction with wire resistance"), and pex passes on each; res_taps and mim_ratio are met with it. With "c" on the arrays (an earlier run of the same tree) the figures moved by under 0.03% (docs/prims.md). "c" stays the fallback for an array on which rc fails, with a 'tool:' row. [[rebuilt]] in signoff/bmr.toml holds the reference's xschem symbol (views/bmr.sym, written by `make views`); LEF comes with the layout, and the datasheet is not written yet | met for the primitives and the symbol; open: brief:lef, brief:datasheet |

## Second round (R14 to R18)

| # | What it asks of the project | Test or run that shows it | State |
|---|---|---|---|
| R14 | a start-up that injects only a trickle while the core is off and nothing once on, sized so that a K = 1 copy draws under 1 uA at every corner; the K = 1 copy recorded at all fifteen corners before any layout | the aim is met by another means than a trickle: MSI is gated by x, a node that a MiM unit carries up with VDD and a copy of M1's finger drains once the core conducts, so the injection lasts through the core's slow phase and then ends (a trickle gated by pc faded within the ramp and took 31.4 us at ss_rh_m40; docs/bmr.md, start-up, four attempts). Once on, x sits at VSS and MSI is off; in dc nothing lifts x. The K = 1 copy (tests/faults/k_one.patch) draws 0.09 to 0.34 uA in an op and at most 0.33 uA at the end of a start-up run at the fifteen corners, and no code brings Vref within 164 mV of the target (docs/bmr.md, `signoff sim` on a patched copy). The 10 us start-up is met on the schematic: at most 6.66 us | met on the schematic |
| R15 | the ring check walks the hierarchy first and lists the sky130_fd_sc_hd uses with their boxes (a use whose .mag is not found fails), flattens the rest without them, takes every tap region as a ring by its geometry (it must enclose a hole), then judges devices and overlaps | checks/ringcheck.tcl with its procs in checks/ringcheck/ does so, on a grid of the shapes' own edges; tests/ringcheck.test passes every case the plan lists: a buffer and its tap cell beside a guarded nfet (pass), the buffer inside the ring and over its edge by 5 nm (fail), just outside (pass), a ring labelled only in a sub-cell (pass), a missing sky130_fd_sc_hd .mag (fail), gaps at a side, a corner, 5 nm wide and bridged by li and metal1 (fail), an nfet outside, a pfet in a P-tap ring (fail), two rings with either one open (the open one named), no ring, a missing and a garbled .mag (fail). `make ringcheck` passes on the 23 guarded cells of the sweep. The fault ring_tap_gone: in a patched copy rebuilt with `make build` (2026-12-25), `make ringcheck` failed on every guarded cell ("fail: open ring"), while `signoff run --only drc,lvs,pex,spec` passed lvs, pex and spec on all 35 cells and failed drc on two only, pair_n_w8_l2_f16 (LU.2) and pair_p_w8_l2_f12 (LU.3), where the missing side leaves diffusion over 15 um from a tap; the [[fault]] entry in signoff/prims.toml runs it in every sign-off | met for the primitives; the tile and the reference join `make ringcheck` when they exist |
| R16 | characterise one drawn R unit at all fifteen corners with the resistor corner files included; a test fails if R at ss_rh_27 equals R at tt_27; print the largest step over every code at every corner | analysis/kit_params.tcl loads each corner as signoff does, with the rescap files of its res corner: the 806 Ohm unit of tt_27 reads 924 Ohm at ss_rh_27 and 687 at ss_rl_27 (analysis/kit_params.txt; tests/analysis.test, analysis-r-corner-ss-rh, and analysis-kit-params-current, which reruns the generator); `make analysis` prints the largest step over every code at every corner, at the code of least R (codes 62 to 63): 19.3 mV at worst (ss_rl_125) by the equations, where the schematic's trim bench reads 9.88 mV at worst (ff_rh_125) | met; the steps are signed off on the schematic's figures |
| R17 | nodesets only on ports or on nets that the layout labels in its top cell, listed in the deck; after each op a deck voids its run when a node lies below -50 mV or above VDD + 50 mV | every deck of benches/bmr/ lists bmr_nets (vg, pg, pc, ns, r5, r4, r3 beside the ports) in dut.inc and sets nodesets only on them; tests/bmr.test fails a nodeset on any other net; the node check (benches/bmr/node_check.inc, the search's own, trim.sp's loop) voided runs whose op reached pc at -0.47 V (ff_rl_m40) or pg at -30 kV (ff_rh_27); an op outside the band is now run once more with gmin stepping first, then by source stepping alone, and the check still voids one that stays outside (docs/bmr.md); tests/trim_search.test plants nodes just inside and just past each limit. tc checks each op of its temperature sweep the same way (benches/bmr/tc_sweep.inc), and startup every sample of its transient, V(vdd) taken sample by sample (benches/bmr/startup_measure.inc; over the 30 runs of the schematic no node came within 49 mV of either edge); tests/tc_bench.test and tests/startup_bench.test plant nodes just inside and just past each limit | met for op, trim, line, psrr, tc and startup |
| R18 | the search keeps the code of least \|Vref - vtarget\| among the one found bit by bit and its neighbours, widened where the steps are not monotone; tested on stand-ins that rise and fall with the code | benches/bmr/trim_search.inc; tests/trim_search.test on stand-ins that rise and fall, a target nearer the upper of two codes, a backward carry that needs the widened window, targets just inside and just past each end, and bad input; op.sp uses it at every corner | met |

## Second review (cases found by reading the plan)

Each case was tried with the shortest run that shows it, where a part exists to run.

1. **TRIM held at a fixed 1.8 V hides supply sensitivity through the ladder switches.** Held for
   the plan. A one-device run (benches/review/switch_ron.sp, an nfet_01v8 W = 1 um, L = 0.15 um
   switch at ff, 125 C, source at 0.2 V) gives Ron = 1276, 1072 and 950 ohm at a gate drive of
   1.6, 1.8 and 2.0 V: a fall of 30% of the 1.8 V value across the line bench's range, as the
   case estimates. Rule for the reference's benches and tile: each high TRIM bit is driven from
   the swept, ramped or ac-driven VDD node and each low bit from VSS, the code chosen with
   `alter` on a control source. Built: benches/bmr/dut.inc drives every bench so, and the
   line study (docs/bmr.md) shows the share: with the high bits on a fixed 1.8 V the worst line
   figure moves from 11.64 to 11.33 mV/V at ff_rh_125.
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
   In part now: every resistor array of the sweep is extracted with "rc" (R13) and its leads
   are metal1 and metal2, not li; res_taps reads at most 0.042% (res_w2p85_l4_u5, ss_rl_125).
   The test cell with the switches is not built yet: brief:res_taps_rc.
