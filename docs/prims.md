# The primitive library: figures of the cells

Mirrors: from `signoff run signoff/prims.toml` in the CI run of 2026-12-25 (`HOME=$(mktemp -d)
bash .ci/run` on a fresh clone of the commit that closes issue 2), verdict SIGNOFF OPEN: drc
(KLayout and Magic), lvs and pex pass on all twelve mirror cells; mirror_ratio is met at all
fifteen corners. Differential pairs: from the CI run of 2026-12-25 on a fresh clone of commit
1c835e7 (issue 3), verdict SIGNOFF OPEN: drc, lvs and pex pass on all twenty cells (twelve
mirrors, eight pairs), mirror_ratio and pair_offset are met at all fifteen corners, the fault
poly_diff is caught, and only res_taps and mim_ratio stay open on signoff/pending, as their
primitives are not built yet.

## mirror_ratio: worst |Iout / (ratio x Iin) - 1| over the fifteen corners (limit 1%)

Input current for an overdrive of 0.2 V of the input device at tt, 27 C
(benches/prims/mirror_bias.inc); both drains at one voltage; extraction "rc".

| instance | pattern | worst ratio_err_pct | at |
|---|---|---|---|
| mirror_n_1to4_w0p42_l0p15_f2 | DBBBBAABBBBD | 0.135 | ff_rh_m40 |
| mirror_n_1to1_w1_l0p5_f4 | DBBAAAABBD | 0.024 | ff_rh_m40 |
| mirror_n_1to2_w2_l1_f4 | DBBAABBBBAABBD | 0.050 | ff_rh_m40 |
| mirror_n_1to1_w2_l0p5_f16 | DBBAABBAABBAABBAAAABBAABBAABBAABBD | 0.187 | ff_rh_m40 |
| mirror_n_1to2_w8_l4_f2 | DBBAABBD | 0.115 | ff_rh_m40 |
| mirror_p_1to2_w0p42_l0p15_f2 | DBBAABBD | **0.237** | ff_rh_m40 |
| mirror_p_1to4_w4_l2_f2 | DBBBBAABBBBD | 0.003 | ff_rh_m40 |
| mirror_p_1to1_w8_l4_f4 | DBBAAAABBD | 0.025 | ff_rh_m40 |
| mirror_p_1to1_w1_l0p5_f8 | DBBAABBAAAABBAABBD | 0.017 | ff_rh_m40 |
| mirror_n_casc_1to1_w2_l0p5_f4 | DBBAAAABBD | 0.071 | ff_rh_m40 |
| mirror_p_casc_1to1_w2_l1_f4 | DBBAAAABBD | 0.023 | ff_rh_m40 |
| mirror_n_split_1to4_w1_l4_f2 | DBBBBAABBBBD | 0.022 | ff_rh_m40 |

The error is all wiring resistance: the same bench on a "c" extraction (no wire resistance,
`signoff sim` at tt_27 on a copy of the configuration) gives under 1e-5 %. Magic extracts each
diffusion contact as 185 ohm on ndiff and 585 ohm on pdiff; when a source strip shared by two
units carried two fingers' current through one contact column, the fingers beside the end
dummies (always of the output device) saw half the source drop of the others, and
mirror_p_1to2_w0p42_l0p15_f2 read 1.23% at tt_27. A strip shared by two units now has a
contact column for each finger, and the worst reads 0.21% at tt_27 and 0.237% over all corners.

## mirror_sigma (stretch): mirror_n_split_1to4_w1_l4_f2, 30 mismatch samples

| run | corner | sigma of (Iout / (4 Iin) - 1) x 100 |
|---|---|---|
| `signoff run signoff/prims.toml` (the CI run) | tt_m40 | 1.49% |
| `signoff sim signoff/prims.toml mirror_mc --samples 30 --corner tt_27` | tt_27 | 1.32% |

signoff takes its first typical corner, tt_m40, for a stretch row with samples; the lock's
heading names tt_27, so the tt_27 figure is given beside it.

## pair_offset: worst |systematic input offset| over the fifteen corners (limit 0.5 mV)

From the CI run on commit 1c835e7 (the run logs of build/signoff/prims/spec/pair/). Tail current
for a 0.15 V overdrive of each side at tt, 27 C, equal load resistors dropping 0.6 V
(benches/prims/pair_bias.inc); extraction "rc". The rows of each pair are given lower row
first, D a dummy.

| instance | rows | worst vos_mv | at |
|---|---|---|---|
| pair_n_w0p42_l0p15_f2 | DABD/DBAD | 0.00044 | ff, 125 C |
| pair_n_w1_l1_f6 | DAAABBBD/DBBBAAAD | 0.00020 | ss, 125 C |
| pair_n_w8_l2_f16 | DAAAAAAAABBBBBBBBD/DBBBBBBBBAAAAAAAAD | **0.0039** | ff, 125 C |
| pair_p_w0p42_l0p15_f2 | DABD/DBAD | 0.00006 | ff, 125 C |
| pair_p_w2_l0p5_f4 | DAABBD/DBBAAD | 0.00007 | ss, 125 C |
| pair_p_w8_l2_f12 | DAAAAAABBBBBBD/DBBBBBBAAAAAAD | 0.00027 | ff, 125 C |
| pair_n_w4_l0p5_f8 (the OTA's) | DAAAABBBBD/DBBBBAAAAD | 0.0017 | ff, 125 C |
| pair_p_w4_l0p5_f8 | DAAAABBBBD/DBBBBAAAAD | 0.00061 | ss, 125 C |

The extracted wiring carries no resistor corner, so the rh and rl corners read alike; the
figure moves little with process and temperature (pair_n_w8_l2_f16: 3.75 to 3.90 uV over all
fifteen). It is all wire resistance: the same bench on a "c" extraction (`signoff sim
signoff/prims.toml pair --corner tt_27` on a copy of the configuration with parasitics "c")
reads under 1e-10 mV on every pair. The tail's wiring is the same for A and B by construction
(each source column of the lower row meets the one of the other device above it on the tail
rail), and tests/diffpair.test finds equal area and perimeter of A's and B's drain and gate
wiring on every layer.

## pair_sigma (stretch): pair_n_w4_l0p5_f8, 30 mismatch samples at tt_27

| run | sigma of vos_mv | mean |
|---|---|---|
| the CI run on commit 1c835e7 | 1.67 mV | -0.25 mV |

The extracted netlist holds each finger as a device of its own, so the kit's mismatch model
draws once a finger. A schematic netlist that writes a device as one line with m = 8 draws once
for all eight fingers: on the schematic the same bench read 5.1 mV, and 1.4 mV once each finger
had its own line (`signoff sim --schematic`, tt_27, 30 samples, in a scratch copy of the
project). Any bench that simulates mismatch on a schematic (the reference's vref_sigma and
trim_mc) must write its devices one line a finger.

## The planted fault poly_diff

tests/faults/poly_diff.patch moves the inner edge of every contact head that mosrow draws 0.08
um nearer the diffusion. In the CI run on commit 1c835e7 signoff's faults check passed: the
patched copy, rebuilt with `make build`, failed drc, first on mirror_n_1to4_w0p42_l0p15_f2 with
eight 'poly spacing to Diffusion < 0.075um (poly.4)' errors in Magic.
