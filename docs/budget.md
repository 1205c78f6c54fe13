# Time budget, as measured

Wall times measured on 2026-12-25 on this machine (8 cores; "2 cores" means the same command
under `taskset -c 0,1`, as on a 2-core CI machine). Every ngspice run has one thread.

| what | 8 cores | 2 cores |
|---|---|---|
| `make build` (12 mirror cells, one Magic process each, `make -j`) | 1.2 s | 3.5 s |
| `make test` (64 tcltest cases, 3 of them ngspice runs of the kit's library) | 23 s | 23 s |
| `signoff run signoff/prims.toml` (drc, lvs, pex with "rc" on 12 cells; 15 corners of mirror; 30 samples of mirror_mc) | 12 s | 34 s |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone (deps, build, test, sign-off, pending) | 36 s | 60 s |
| one run of the mirror bench (all 12 mirrors, one corner; `ngspice -b run.sp` in its run folder) | 2.0 s | |
| one run of the mirror_mc bench (one mismatch sample) | 0.25 s | |
| `signoff sim signoff/prims.toml mirror` (extraction and 15 corners) | | 35 s |
| `signoff sim signoff/prims.toml mirror_mc --samples 30` | | 7.3 s |
| `tclsh benches/prims/mirror_bias.tcl` (regenerates mirror_bias.inc; not in CI) | 6 s | |

The plan's budget on 2 cores is 3 minutes for `make build`, 2 for the tests and 15 for the prims
sign-off; all of CI under 60 minutes. Each is met with a wide margin at this stage.
