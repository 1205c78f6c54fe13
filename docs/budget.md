# Time budget, as measured

Wall times measured on 2026-12-25 and 2026-12-26 on this machine (8 cores; "2 cores" means the
same command under `taskset -c 0,1`, as on a 2-core CI machine). Every ngspice run has one
thread.

| what | 8 cores | 2 cores |
|---|---|---|
| `make build` (35 cells: 12 mirrors, 8 pairs, 7 resistor and 8 MiM arrays; one Magic process each, `make -j`) | | 9.0 s |
| `make ringcheck` (one Magic process, 23 guarded cells) | | 1.0 s |
| the ring check of the largest cell alone, pair_n_w8_l2_f16 (983 rectangles), in tclsh | 0.2 s | |
| `make test` (191 tcltest cases) | | 79 s |
| `signoff run signoff/prims.toml`, by check: drc / lvs / pex / spec / faults (35 cells; 15 corners of mirror, pair, res and mim; 30 samples each of mirror_mc and pair_mc; the faults poly_diff and ring_tap_gone) | | 36 / 44 / 46 / 118 / 37 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, before the reference (deps, build, ringcheck, test, prims sign-off, pending) | | 245 s |
| `make test` (309 tcltest cases) | 67 s (4 cores) | 83 s |
| `signoff run signoff/bmr.toml`, by check: spec / faults (the schematic; op, trim, line, psrr at 15 corners; 40 samples of op for vref_sigma; the two k_one entries) | 3m52s in all (6 cores) | 202 / 176 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, with the reference (prims and bmr sign-off) | | 10m44s |
| `make test` (349 tcltest cases) | | 96 s |
| `signoff run signoff/bmr.toml`, by check: spec / faults (the schematic; op, trim, line, psrr, startup at 15 corners, tc at the five 27 C corners, trim_mc 30 samples at 15 corners, 40 samples of op for vref_sigma; the k_one and startup_open entries, two each) | 7m58s in all (8 cores) | 732 / 439 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, with every bench of the reference | | 23m36s |
| `make test` (429 tcltest cases) | | 100 s alone; 128 s beside another CI run |
| `signoff run signoff/bmr.toml`, by check: spec / faults (the redesigned schematic with NMOS cascodes and the 7-bit ladder; op, trim, line, psrr, startup at 15 corners, tc at the five 27 C corners, trim_mc 30 samples at 15 corners, 40 samples of op for vref_sigma; the k_one and startup_open entries, two each) | 582 / 296 s (6 cores) | 1486 / 279 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, with the redesigned reference | 17m10s (6 cores) | 34m44s |
| `make test` (442 tcltest cases; the suite's own run time) | 44 s (6 cores) | 66 s |
| `signoff run signoff/bmr.toml`, by check: spec / faults (as above, with op and startup trimming at 1.8 V and the op check's last retry of 100 us) | | 848 / 193 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, after the crossings review (issue 17) | 12m40s (4 cores) | 20m31s |
| `make test` (742 tcltest cases, with the sub-cells of issue 18; the suite's own run time) | | 139 s |
| `make test` (747 tcltest cases, the stand-in benches on the kit's model files; the suite's own run time) | | 74 s |
| `signoff run signoff/prims.toml`, by check: drc / lvs / pex / spec / faults (55 cells: 19 mirrors, 8 pairs, 12 resistor and 8 MiM arrays, 7 switch rows and the ladder test cell; 15 corners of mirror, pair, res, mim and ladder; 30 samples each of mirror_mc and pair_mc; the faults poly_diff and ring_tap_gone) | | 54 / 58 / 77 / 167 / 50 s; 60 / 84 / 95 / 208 / 65 s |
| `signoff run signoff/bmr.toml`, by check: spec / faults (the reference's schematic as in issue 17) | | 1039 / 253 s; 1368 / 318 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, with the sub-cells of issue 18 | | 27m42s; 34m12s |
| `tclsh benches/prims/mirror_bias.tcl` with the cascode bias and the saturation check of every cascoded mirror at nine corners (19 mirrors) | | 18.5 s |
| one bench of the reference, the whole `signoff sim ... --corner C --schematic`: tc at tt_27 / ss_rh_27; startup (both ramps) at tt_27 / ss_rh_m40; trim_mc, 30 samples at tt_27 | 4.1 / 4.7 s; 20.7 / 22.4 s (1 core); 17 s (2 cores) | |
| one bench of the reference, the whole `signoff sim ... --corner C --schematic`: op / trim / line / psrr at tt_27; trim at ss_rh_m40 | 1.9 / 8.6 / 2.0 / 2.0 s; 19 s | |
| `tclsh benches/review/bmr_line_study.tcl ff_rh_125 53` (9 variants, each all codes and two supplies) | about 4 min (1 core) | |
| the review runs of benches/review/crossings.toml (docs/bmr.md, the crossings), `signoff sim ... -j 4`: headroom at 23 corners; op and startup at 12; line, trim and psrr at 8; trim_mc, 30 samples at 2 | 18 s; 8 and 43 s; 12, 297 and 7 s; 59 s (4 cores) | |
| `make kit_params` (15 ngspice runs, two at a time) | | 1.9 s |
| `make analysis` | | 0.02 s |
| one run of the mirror bench (all 12 mirrors, one corner; `ngspice -b run.sp` in its run folder) | 2.0 s | |
| one run of the mirror_mc bench (one mismatch sample) | 0.25 s | |
| one run of the pair bench (all 8 pairs, 41 points of vid; signoff's .spiceinit): tt_27 / ff_rh_125 | 1.6 s / 10.6 s | |
| one run of the pair_mc bench (one mismatch sample, 161 points) | 0.38 s | |
| `signoff sim signoff/prims.toml mirror` (extraction and 15 corners) | | 35 s |
| `signoff sim signoff/prims.toml mirror_mc --samples 30` | | 7.3 s |
| `tclsh benches/prims/mirror_bias.tcl` (regenerates mirror_bias.inc; not in CI) | 6 s | |

The test count of 191, the prims sign-off's checks and the first whole-CI row: the CI run of
commit bba3e23 (issue 8) on a fresh clone under `taskset -c 0,1`; the bmr sign-off's checks and
the second whole-CI row and the count of 309 tests: the CI run of commit 0950a36 the same way, with
nothing else running on the machine (a CI run of 8bc3be1 with other jobs on the other cores took
128 s for the tests and 12m23s in all); `make build`, `make ringcheck`, `make kit_params` and
`make analysis` on a clone of that commit and of the hand analysis's tree, each command alone
under `taskset -c 0,1`; the ring check of the largest cell from checks/ringcheck.tcl's procs in
tclsh on its built .mag. The mirror and pair rows: measured on the CI runs of commit 1c835e7 (issue 3). The pair bench at 125 C is slow because signoff runs ngspice with `ngbehavior=hsa`, under which the
extracted pair_n_w8_l2_f16 needs gmin stepping at each point of the dc sweep (the same deck took
103 s with 501 points; hence 0.5 mV steps, see benches/prims/pair.sp).

The rows with every bench of the reference (349 tests, the bmr sign-off's checks, the whole CI
of 23m36s): the CI run of commit bed6b4b on a fresh clone under `taskset -c 0,1`; the test time
is read from that run's log; the 8-core bmr row is a `signoff run signoff/bmr.toml` on the
benches of commit 489470f, alone on the machine.

The rows of the redesigned reference (429 tests, the bmr sign-off's checks, the whole CI of
34m44s): the CI run of commit 61f86f9 on a fresh clone under `taskset -c 0,1`, with a second CI
run of the same commit under `taskset -c 2-7` for the 6-core column, the two started together.
The 2-core test time of 128 s is read from that run's log, while the other run was busy; `make
test` alone under `taskset -c 0,1` on the same clone afterwards took 100 s.

The rows after the crossings review (442 tests, the bmr sign-off's checks, the whole CI of
20m31s): the CI run of commit 40b5931 on a fresh clone under `taskset -c 0,1`, with only short
runs on the other cores, and the CI run of 19ccd1b under `taskset -c 0-3` for the 4-core column.
The 6-core test time is `make test` under `taskset -c 2-7` on the tree of 24107b3. In the
2-core run the reference's runs took 1671 CPU-seconds for spec, 621 of them the trim bench (168
at ss_rl_m40) and 658 trim_mc, about half of what each took in the CI run of 61f86f9, which
shared the machine with another CI run.

The rows of the sub-cells of issue 18: the CI runs of commits 8e540b6 and 15e8096 on fresh
clones under `taskset -c 0,1`, each figure given in that order, the 742 tests from the first and
the 747 from the second. Between them the stand-in benches of the tests (ladder_bench,
passive_bench, pair_bench and the second simulation of the mirror bias) moved from the kit's
combined .lib, which ngspice reads in about 5 s a run, to its model files included one by one,
as signoff's header does (kit_tt in tests/all.tcl). Nothing of the reference changed between
them, and every figure of both sign-offs is the same in both runs, so the spread of their
times, about a third, is the machine's own. mirror_bias.tcl was timed alone under `taskset -c
0,1` on the tree of 70cc492.

The plan's budget on 2 cores is 3 minutes for `make build`, 2 for the tests, 15 for the prims
sign-off and 35 for the bmr sign-off with faults; all of CI under 60 minutes. In the CI run of
15e8096 the bmr sign-off took 28.1 minutes of its 35, the prims sign-off 8.5 of its 15, the
tests 74 s of their 120 and the whole CI 34m12s. In the CI run of
40b5931 the bmr sign-off took 17.4 minutes of its 35, the tests 66 s of their 120 and the whole
CI 20m31s. In the CI run of 61f86f9, beside another CI run, the bmr sign-off took 29.4 minutes
and the whole CI 34m44s, and the tests 128 s, over their budget (100 s alone). The bmr
sign-off's runs took 3976 CPU-seconds in that run, 1262 of them the trim bench (366 at ss_rl_m40, whose top codes at -40 C
need source stepping and then gmin stepping), 1054 trim_mc, 215 startup, 184 op with the 40
samples of vref_sigma, and 1033 the four fault entries. Three changes brought the redesigned
reference under its budget: a search that starts from the middle code and interpolates (6 to 8
ops where about twelve were), each bench dropping its op plots between ops (`signoff sim` of the
trim bench at tt_27 took 21 s in place of 50), and a trim bench that stops on a core that holds
no current (the k_one entry's 15 trim runs took 126 s, against 1195 s in the CI run of b79c38f).
With start-up steps of 100 ns in place of 50 the two startup_open entries took 817 CPU-seconds,
against 2282 in that run, whose runs shared the machine with another CI run as these did.
