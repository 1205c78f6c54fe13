# Time budget, as measured

Wall times measured on 2026-12-25 on this machine (8 cores; "2 cores" means the same command
under `taskset -c 0,1`, as on a 2-core CI machine). Every ngspice run has one thread.

| what | 8 cores | 2 cores |
|---|---|---|
| `make build` (20 cells: 12 mirrors, 8 pairs; one Magic process each, `make -j`) | 1.7 s | 4.1 s |
| `make test` (107 tcltest cases; tests/pair_bench.test starts its ten ngspice and tclsh runs side by side, one thread each) | 25 s | 46 s |
| `signoff run signoff/prims.toml` (drc, lvs, pex with "rc" on 20 cells; 15 corners of mirror and of pair; 30 samples each of mirror_mc and pair_mc; the fault poly_diff) | 43 s | 96 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone (deps, build, test, sign-off, pending) | 63 s | 147 s |
| one run of the mirror bench (all 12 mirrors, one corner; `ngspice -b run.sp` in its run folder) | 2.0 s | |
| one run of the mirror_mc bench (one mismatch sample) | 0.25 s | |
| one run of the pair bench (all 8 pairs, 41 points of vid; signoff's .spiceinit): tt_27 / ff_rh_125 | 1.6 s / 10.6 s | |
| one run of the pair_mc bench (one mismatch sample, 161 points) | 0.38 s | |
| `signoff sim signoff/prims.toml mirror` (extraction and 15 corners) | | 35 s |
| `signoff sim signoff/prims.toml mirror_mc --samples 30` | | 7.3 s |
| `tclsh benches/prims/mirror_bias.tcl` (regenerates mirror_bias.inc; not in CI) | 6 s | |

Rows of the pairs, the test count and the whole of CI: measured on the CI runs of commit 1c835e7
(issue 3); the `make build` and sign-off rows on a clone of that commit, each command alone. The
pair bench at 125 C is slow because signoff runs ngspice with `ngbehavior=hsa`, under which the
extracted pair_n_w8_l2_f16 needs gmin stepping at each point of the dc sweep (the same deck took
103 s with 501 points; hence 0.5 mV steps, see benches/prims/pair.sp).

The plan's budget on 2 cores is 3 minutes for `make build`, 2 for the tests and 15 for the prims
sign-off; all of CI under 60 minutes. Each is met with a wide margin at this stage.
