# tonal-bricks

A Tcl library of Magic layout primitives for the SKY130 open PDK (sky130A), for analog designers
who want cells they can trust: each primitive is one parameterised Magic Tcl proc that draws the
layout and writes its own SPICE netlist from the same parameters, and every size of the sweep is
signed off (DRC, LVS, extraction with wire resistance, and the specification's figures over
fifteen corners). The library is to be proved on a beta-multiplier voltage reference beside
digital logic, with a folded-cascode OTA as its neighbour; see docs/review.md for what is built
and signoff/pending for what is not.

Built now: the row of fingers with shared diffusion (lib/mosrow.tcl), the interdigitated current
mirror with end dummies, one or more outputs, an optional cascode row of its own size and
optional split sources (lib/mirror.tcl), the common-centroid differential pair, a cross-quad of
two rows drawn as its own mirror image about its tail rail (lib/diffpair.tcl), the P-tap and
N-tap guard rings (lib/guardring.tcl), the unit-resistor array of res_xhigh_po with end dummies
and trim taps, folded into rows and split into chains (lib/resarray.tcl), the switch row of MOS
devices with a gate each (lib/switchrow.tcl), the ladder test cell that holds a resistor array
and its switch row as sub-cells (lib/ladder.tcl), and the MiM capacitor array of cap_mim_m3_1
units in groups about one centroid, in a ring of dummies, each group's top plate on shielded
metal4 wires (lib/mimarray.tcl), over the sweep in design/prims/sweep.tcl. The guard rings are
signed off inside every primitive instance that draws one, not as cells of their own: signoff's
LVS rejects a cell with no device ("the schematic holds no device").

## Set-up and the two commands

On a fresh machine with the tools below, from the project's root:

    make          # the main job: installs what is missing (apt-get), builds every layout and
                  # netlist, and runs `signoff run` on every configuration
    make check    # what CI runs: the same build, the guard-ring check, the tcltest suite,
                  # `signoff run` of every configuration, then prints signoff/pending

`.ci/run` checks that the tools are on PATH and runs `make check`; it passes with an empty HOME.
Other targets: `make build` (layouts and netlists only, one Magic process a cell, each in
build/CELL/, side by side under `make -j`), `make ringcheck`, `make test`, `make render
CELL=NAME` (a picture of one cell), `make clean`, and the reference's hand analysis: `make
analysis` prints its tables and writes them into docs/analysis.md; `make kit_params` reruns the
kit's characterisation that it reads.

## Tools it needs

- `signoff`, the machine's sign-off command: the project's sign-off. Only a run whose last line
  is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that fails stands on
  signoff/pending, and is not a sign-off.
- Magic 8.3 (batch, `-dnull -noconsole`, with `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`),
  netgen and KLayout (used by signoff for LVS and DRC), ngspice 45.
- tclsh 8.6 with tcltest (Debian package tcl8.6; `make deps` installs it if it is missing, with
  rsync and patch).
- The kit sky130A under `$PDK_ROOT` (default /opt/pdk): sky130_fd_pr devices only.

Every tool that the plan names for this stage is on this machine; none is replaced by another.
The flow's `make lvs` is not used: LVS is Magic and netgen through signoff.

## How a cell is made

    design/prims/sweep.tcl --(make build: magic -dnull, design/prims/build.tcl)--> build/CELL/CELL.mag
                                                                            build/CELL/CELL.spice
    signoff/prims.toml + benches/prims/*.sp --(signoff run)--> build/signoff/prims/report.json

The netlist is written by the primitive's netlist proc from the parameters, never by extraction,
so that LVS holds the drawing against an independent circuit. A parameter outside the kit's
rules stops the proc with a clear error, and nothing is written.

## The guard-ring check

Extraction cannot see the substrate: a guard ring with a gap, or a digital cell inside a ring,
extracts and simulates like a good one. `make ringcheck` (checks/ringcheck.tcl, in Magic
batch; `make check` runs it after the build and before sign-off) judges every cell of the
sweep that draws a guard ring, and prints `ringcheck CELL: pass` or `ringcheck CELL: fail:
REASON` with the layer and box in microns. It reads the .mag files as written, used cells and
all, and proves:

- every tap region (P-tap or N-tap diffusion, contacts included), found by its geometry
  whatever its labels, is closed: the diffusion alone encloses an area, so a gap of any width,
  at a side or a corner, is open even where li and metal1 bridge it;
- every nfet_01v8 lies inside a closed P-tap ring, every pfet_01v8 inside a closed N-tap ring
  within one N-well that also holds the ring's tap;
- no sky130_fd_sc_hd use overlaps a ring or its inside, judged by the use's bounding box; such
  uses are listed first (one whose .mag cannot be found fails) and left out of the rest, so
  their own taps and devices are not judged as rings.

It does not prove that a ring is wired to the right net (LVS does), that a tap lies near enough
to every diffusion for latch-up (DRC's LU rules), well-to-well spacing (DRC), or anything of a
cell that draws no ring: the MiM arrays (no device on the substrate, no tap) and the resistor
arrays without `-ring 1` (their tap strip encloses nothing), which `make ringcheck` names and
leaves out. A missing, unreadable or garbled .mag, a cell with no ring, another transistor type,
an arrayed use or a non-Manhattan shape fails; nothing passes unjudged. The fault
ring_tap_gone (tests/faults/ring_tap_gone.patch) removes the top side's tap from every ring:
the check fails on every guarded cell, while lvs, pex and spec pass and drc fails only on the
two largest pairs, by its latch-up distance rules (docs/review.md, R15).

## The reference's hand analysis

Before the reference is drawn, its sizes (design/bmr/sizes.tcl, read by the analysis and, later,
by the schematic's test and the layout) come from the equations of "Process and Temperature
Performance of a CMOS Beta-Multiplier Voltage Reference" (Liu and Baker), sections II and III,
with the kit's own figures: analysis/kit_params.tcl runs the drawn M1 and one drawn resistor unit
at the fifteen locked corners (one ngspice run each, the resistor corners' own model files
included) and writes analysis/kit_params.txt; analysis/bmr.tcl (tclsh) gives the current, Vref,
the zero-TC R, the trim and its steps, and the current budget at every corner. docs/analysis.md
holds the tables, the reasoning and a worked example; they are predictions to compare with the
schematic's benches, never pass marks. Table 1 of the paper is tests/fixtures/liu_baker_table1.csv,
extracted by tools/extract_table1.tcl (run while developing, with the paper's path).

## The reference's schematic

design/bmr/bmr.spice is the beta-multiplier reference at device level (core with self-biased
NMOS cascodes, self-biased cascoded PMOS mirror, 7-bit conductance trim ladder, start-up, IBIAS
copy, 2 pF MiM output filter), its
sizes those of design/bmr/sizes.tcl. signoff/bmr.toml holds it to every row of the locked
specification at the fifteen corners with the benches of benches/bmr/ (op, trim, trim_mc, line,
psrr, tc and startup), each but trim trimmed by the shared search
benches/bmr/trim_search.inc; `make check` runs it after the
primitives. Until the layout is drawn, its rows stand on signoff/pending as `bmr:spec:ROW` and
the sign-off ends SIGNOFF OPEN. docs/bmr.md gives the circuit, its figures and what was tried.

## Layout of the repository

    lib/            the library (package bricks): rules.tcl, geometry helpers, netlist writer,
                    mosrow, mirror, diffpair, guardring, tapstrip, resarray, mimarray, sweep
                    reader and cell builder; one proc a file
    checks/         ringcheck.tcl (the guard-ring check) and its procs in ringcheck/, one a file
    design/prims/   sweep.tcl (every instance), build.tcl (one cell in Magic), names.tcl
    design/bmr/     sizes.tcl (the reference's sizes, one place for each), bmr.spice (its
                    schematic)
    analysis/       the hand analysis (package-less Tcl, procs in procs/, one a file):
                    kit_params.tcl, kit_params.txt (generated), bmr.tcl
    tools/          render_layout.py (a PNG of a layout, `make render CELL=NAME`),
                    extract_table1.tcl (the paper's Table 1 into tests/fixtures/),
                    write_symbol.tcl (an xschem symbol from a .subckt's ports)
    views/          bmr.sym, the reference's xschem symbol, written by `make views` and
                    held equal to it by signoff's rebuilt check
    benches/bmr/    op.sp, trim.sp, trim_mc.sp, line.sp, psrr.sp, tc.sp, startup.sp; dut.inc
                    (the reference as every bench drives it), trim_search.inc (the shared
                    search), op_check.inc (the check of every op), op_method.inc, tc_sweep.inc,
                    startup_measure.inc
    benches/review/ runs that records in the docs name (switch_ron.sp, ladder_switch_ron.sp,
                    bmr_startup.tcl, bmr_line_study.tcl, bmr_line_psrr_check.tcl,
                    bmr_table1_compare.tcl, bmr_loop_gain.tcl, bmr_headroom.tcl with
                    headroom.sp, tolerance.sp, and crossings.toml, which runs them and the
                    benches at the sf and fs crossings and at 1.6 and 2.0 V)
    benches/prims/  mirror.sp, mirror_mc.sp, pair.sp, pair_mc.sp, res.sp, mim.sp, ladder.sp;
                    mirror_bias.tcl and pair_bias.tcl, which write mirror_bias.inc and
                    pair_bias.inc with the sweep reader and search they share
                    (sweep_params.tcl, overdrive_search.tcl, ngspice_run.tcl);
                    mirror_bias.tcl also sets each cascode gate (cascode_gate.tcl) and checks
                    every cascoded mirror saturated at tt, ss and ff from -40 to 125 C
                    (mirror_headroom.tcl);
                    ladder_schematic.tcl, which copies the reference's ladder into
                    ladder_schematic.inc
    signoff/        prims.toml, bmr.toml, the locked *.limits.toml copies, pending
    tests/          all.tcl (tcltest; it also runs every tests/*.test file), cases/ (inputs
                    written here), fixtures/ (files taken from elsewhere), faults/ (planted
                    patches, each a deliberate test bug)
    docs/           review.md (design review table), budget.md (times), prims.md (figures),
                    analysis.md (the reference's hand analysis), bmr.md (its schematic)

signoff/*.limits.toml are equal copies of the workplace's locked specification, refreshed while
developing with the rsync command that `signoff help project` gives; CI never refreshes them,
and `signoff run` compares the copies with the lock itself.
