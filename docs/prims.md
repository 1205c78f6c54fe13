# The primitive library: figures of the first cells

From `signoff run signoff/prims.toml` in the CI run of 2026-12-25 (`HOME=$(mktemp -d) bash
.ci/run` on a fresh clone of the commit that closes issue 2), verdict SIGNOFF OPEN: drc
(KLayout and Magic), lvs and pex pass on all twelve mirror cells; mirror_ratio is met at all
fifteen corners; pair_offset, res_taps and mim_ratio stay open on signoff/pending, as their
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
