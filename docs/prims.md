# The primitive library: figures of the cells

Mirrors: from `signoff run signoff/prims.toml` in the CI run of 2026-12-25 (`HOME=$(mktemp -d)
bash .ci/run` on a fresh clone of the commit that closes issue 2), verdict SIGNOFF OPEN: drc
(KLayout and Magic), lvs and pex pass on all twelve mirror cells; mirror_ratio is met at all
fifteen corners. Differential pairs: from the CI run of 2026-12-25 on a fresh clone of commit
1c835e7 (issue 3), verdict SIGNOFF OPEN: drc, lvs and pex pass on all twenty cells (twelve
mirrors, eight pairs), mirror_ratio and pair_offset are met at all fifteen corners, the fault
poly_diff is caught, and only res_taps and mim_ratio stay open on signoff/pending, as their
primitives are not built yet.

Resistor and MiM arrays (issue 4): from `signoff run signoff/prims.toml` on the tree of the
commit that closes issue 4, run on 2026-12-25 before that commit's CI run (the run logs of
build/signoff/prims/spec/res/ and spec/mim/), verdict SIGNOFF PASS: drc, lvs and pex pass on
all thirty-five cells, every one extracted with wire resistance ("rc"), and res_taps and
mim_ratio are met at all fifteen corners.

The reference's sub-cells (issue 18): from the CI run of 8e540b6 (`HOME=$(mktemp -d) bash
.ci/run` on a fresh clone, on two cores), verdict SIGNOFF PASS. drc, lvs and pex pass on all fifty-five cells, mirror_ratio, pair_offset,
res_taps, mim_ratio and the project's row ladder_r are met at all fifteen corners, and both
planted faults are caught. The new cells are seven mirrors of several outputs or a cascode row
of its own size, five folded or chained resistor arrays, seven switch rows and the ladder test
cell. `make ringcheck` passes all forty-one guarded cells.

## The row of fingers

bricks::mosrow_plan places a row of fingers with shared diffusion along x, and bricks::mosrow
draws it. Every transistor primitive is built on them. A row is a list of units, each a dict.

| unit | fingers | keys |
|---|---|---|
| S f D f S | two fingers of one device round a middle strip | dev NAME, outer NET, middle NET |
| D f S f D of a pair | two devices' fingers round a shared tail | devs {LEFT RIGHT}, left NET, right NET, middle NET |
| L f R | one finger | fingers 1, dev NAME, left NET, right NET |

Neighbouring units share their facing strip when both are on one net, unless a break is asked
for there (stacked rows line up so), and otherwise the diffusion is broken by difftap.3. With
dummies, a dummy finger stands at each end, tied to the net of the strip it shares with the end
unit. A strip is licon.11 + licon.1 + licon.11 wide where shared and licon.11 + licon.1 +
licon.5c at an end. A strip shared by two units has a contact column for each of its two
fingers, so every finger reaches its outer strip through one contact of its own.

## The mirror's options

bricks::mirror draws one input device A and one or more outputs B, C, D ... in a row of
fingers with shared diffusion about one common centroid, with a dummy finger at each end.
bricks::mirror_params checks its options before anything is drawn or written.

| option | what it sets | taken |
|---|---|---|
| -type nmos\|pmos | the kit's nfet_01v8 or pfet_01v8 | nmos or pmos |
| -w W, -l L | every finger of the main row | on the 5 nm grid, W from 0.42 um and L from 0.15 um |
| -ratio R | N for 1:N, or a list of the devices' shares, A first ({1 1 1}, {1 2 4}) | whole numbers of 1 or more, 2 to 8 devices |
| -fingers F | fingers of A; device k has F x R(k) / R(A) | even, 2 or more, and every device's count whole and even |
| -pattern P | the main row's fingers, one letter a finger, in place of the derived pattern | each device's fingers exactly, a pair of fingers one device |
| -cascode 0\|1 | a cascode row above, gates on VC, main gates on IN | 0 or 1 |
| -cascode_w, -cascode_l | every finger of the cascode row (default the main row's) | as -w and -l |
| -cascode_fingers, -cascode_ratio | fingers of cascode A and the cascodes' shares (default those of the main row) | as -fingers and -ratio, with as many devices as the main row |
| -split 0\|1 | a source port for each device, the diffusion broken between them | 0 or 1 |

The first entry of a ratio need not be 1. With {2 1} and 4 fingers of A, B has 2 fingers and
carries half the input current. A ratio of one entry is the single number, so {4} is 1:4. Any
cascode option without -cascode 1 is refused.

The ports, in this order:

| port | net |
|---|---|
| IN | drain of A (of cascode A with a cascode), and every main gate |
| OUT, or OUT1, OUT2 ... | drain of B, or of B, C ... with several outputs |
| VC | the cascode gates, with -cascode 1 |
| S, or SA, SB ... | the sources, one port for each device with -split 1 |
| B | the guard ring, the devices' only body tie |

Main device k's drain is the inner net X<k>, under cascode k's source.

The pattern is a palindrome of units of two fingers that share a drain. Its left half is dealt
one unit at a time to the device furthest behind its share of that half, the later letter on a
tie, and a device with an odd number of units takes the middle. So at most one device may have
an odd number of units, or no common centroid exists and the proc says which devices are odd.
For two devices this gives the same patterns as before several outputs were added, and every
earlier instance of the sweep draws as it did. For example 1:2:4 with 2 fingers of A gives
D CC BB CC AA CC BB CC D.

The cascode row derives its own pattern from its own counts. Where both rows have one pattern
and one gate length, their fingers line up. The main row's diffusion then breaks where the
cascode row's does, and both rows reach one set of X rails between them, as before. Otherwise
the strips of the two rows would meet on metal1 between the rows, so each row gets its own set
of X rails, and each pair is joined by a metal1 column beside the rows, right of the VC riser.

## mirror_ratio: worst |Iout / (ratio x Iin) - 1| over the fifteen corners (limit 1%)

Each mirror takes the input current that gives its input device an overdrive of 0.2 V at tt,
27 C (benches/prims/mirror_bias.inc). Every drain is held at V(IN), and the cell is extracted
with "rc". Sources and bodies sit
on the rail, VSS for NMOS and VDD for PMOS, split sources included. An instance with several
outputs is judged by the largest error among them. A cascode gate sits at the voltage
that leaves 0.35 V across main device A under cascode A at tt, 27 C, found with cascode A's own
size. mirror_bias.tcl then runs each cascoded mirror's netlist at tt, ss and ff at -40, 27 and
125 C and writes nothing unless every device stays in saturation. It writes the least margin
into mirror_bias.inc, which is 53 mV (main device A of the reference's PMOS mirror at ss, -40 C).

The first twelve rows were measured before several outputs came, in the runs named at the top
of this page. The seven instances below them came with several outputs and the cascode row's
own sizes, and their figures are from the CI run of 8e540b6. That run read the first twelve
rows again to three decimals, except mirror_p_casc_1to1_w2_l1_f4 at 0.022 %. Its cascode gate
moved from 0.260 to 0.179 V, as the generator now finds it with the cascode's source 0.35 V
off the rail, body effect included. Where ss or ff at one temperature read alike with the
resistors high and low, the table names the corner that signoff's table names.

| instance | pattern | worst ratio_err_pct | at |
|---|---|---|---|
| mirror_n_1to4_w0p42_l0p15_f2 | DBBBBAABBBBD | 0.135 | ff_rh_m40 |
| mirror_n_1to1_w1_l0p5_f4 | DBBAAAABBD | 0.024 | ff_rh_m40 |
| mirror_n_1to2_w2_l1_f4 | DBBAABBBBAABBD | 0.050 | ff_rh_m40 |
| mirror_n_1to1_w2_l0p5_f16 | DBBAABBAABBAABBAAAABBAABBAABBAABBD | 0.187 | ff_rh_m40 |
| mirror_n_1to2_w8_l4_f2 | DBBAABBD | 0.115 | ff_rh_m40 |
| mirror_p_1to2_w0p42_l0p15_f2 | DBBAABBD | 0.237 | ff_rh_m40 |
| mirror_p_1to4_w4_l2_f2 | DBBBBAABBBBD | 0.003 | ff_rh_m40 |
| mirror_p_1to1_w8_l4_f4 | DBBAAAABBD | 0.025 | ff_rh_m40 |
| mirror_p_1to1_w1_l0p5_f8 | DBBAABBAAAABBAABBD | 0.017 | ff_rh_m40 |
| mirror_n_casc_1to1_w2_l0p5_f4 | DBBAAAABBD | 0.071 | ff_rh_m40 |
| mirror_p_casc_1to1_w2_l1_f4 | DBBAAAABBD | 0.023 | ff_rh_m40 |
| mirror_n_split_1to4_w1_l4_f2 | DBBBBAABBBBD | 0.022 | ff_rh_m40 |
| mirror_n_1to1to1_w2_l1_f4 | DCCBBAAAABBCCD | 0.072 | ff_rh_m40 |
| mirror_p_1to2to4_w1_l1_f2 | DCCBBCCAACCBBCCD | 0.017 | ff_rh_m40 |
| mirror_p_split_1to1to1_w2_l0p5_f4 | DCCBBAAAABBCCD | 0.347 | ff_rh_m40 |
| mirror_p_casc_1to2to4_w2_l1_f2 | DCCBBCCAACCBBCCD | 0.070 | ff_rh_m40 |
| mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5 | DCCBBCCAACCBBCCD | 0.063 | ff_rh_m40 |
| mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5 | DCCBBAAAABBCCD | 0.030 | ff_rh_m40 |
| mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8 | DBBBBAABBBBD, cascodes DBBAABBAAAABBAABBD | **0.764** | ss_rh_125 |

The error is all wiring resistance: the same bench on a "c" extraction (no wire resistance,
`signoff sim` at tt_27 on a copy of the configuration) gives under 1e-5 %. Magic extracts each
diffusion contact as 185 ohm on ndiff and 585 ohm on pdiff; when a source strip shared by two
units carried two fingers' current through one contact column, the fingers beside the end
dummies (always of the output device) saw half the source drop of the others, and
mirror_p_1to2_w0p42_l0p15_f2 read 1.23% at tt_27. A strip shared by two units now has a
contact column for each finger, and the worst reads 0.21% at tt_27 and 0.237% over all corners.

The reference's NMOS core is the worst. Its cascodes M1C and M2C are equal while M2 carries four
times M1's current, so M2C needs more gate drive and M2's drain sits lower. On the schematic at
tt, 27 C, V(XA) is 0.349 V and V(XB) 0.298 V, and the error is already 0.57 %. The extracted run
reads 0.587 % at tt_27 and 0.764 % at ss_rh_125, so the wiring adds little.

## mirror_sigma (stretch): the reference's NMOS core, 30 mismatch samples

The row's about text names "the mirror that the reference uses". It was measured on
mirror_n_split_1to4_w1_l4_f2, the core as it stood before the cascodes came. benches/prims/mirror_mc.sp
now measures mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8, which holds M1, M2 and their
cascodes at the reference's sizes. Its main devices are those of the earlier instance, and the
cascodes add a little mismatch of their own.

| run | corner | sigma of (Iout / (4 Iin) - 1) x 100 |
|---|---|---|
| `signoff run signoff/prims.toml` (the CI run of issue 2) | tt_m40 | 1.49% |
| `signoff sim signoff/prims.toml mirror_mc --samples 30 --corner tt_27` | tt_27 | 1.32% |
| `signoff run signoff/prims.toml` (the sign-off run of issue 4) | tt_27 | 1.32% |
| the CI run of 8e540b6, the NMOS core with its cascodes | tt_27 | 1.41% |

The lock's stretch rows with samples now name their corner, tt_27, as its heading does
(corners = ["tt_27"]); the run of issue 2 took signoff's first typical corner, tt_m40, before
that, and signoff now takes the row at tt_27.

## The differential pair's layout

bricks::diffpair draws two rows of fingers with shared diffusion as a cross-quad. The lower row
holds A's fingers on the left and B's on the right, the upper row B's on the left and A's on the
right, each row with a dummy at both ends tied to the strip beside it. Every finger has the
tail T on one side and its own drain on the other. The cell is its own mirror image about the
tail rail, with A and B exchanged. Its rails, from the top down:

| rails | what they hold |
|---|---|
| GB_t, DA_t, DB_t | outer rails above: GB, then the far and the near drain |
| upper row, B and A | B's strap above, A's below |
| GA_in, T, GB_in | inner rails: the tail in the middle, a gate rail on each side |
| lower row, A and B | A's strap below, B's above |
| DA_b, DB_b, GA_b | outer rails below: the near and the far drain, then GA |

Each source strip of the lower row and the one above it in the upper row, of the other device,
meet in one metal1 column on the tail rail, so A and B draw their current through the same
metal at every point of the tail. Each device's drains reach one near and one far rail, and
each gate one outer and one inner rail. Gate buses leave at the ends of their rows, and four
metal1 links of equal length in pairs, A's on the left and B's on the right, join each net's
two rails. Every layer thus carries as much of A's drain and gate wiring as of B's. A guard ring
closes round it all as port B.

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

## The resistor array's options

bricks::resarray draws N units of res_xhigh_po as vertical strips along a serpentine, and
bricks::resarray_params checks its options before anything is drawn or written. Unless folded,
the units stand in one row. With -rows R the serpentine runs left to right in the first row
and back in the next, each row with an end dummy at both ends. A folded row holds an odd
number of units, so that every row ends at its top just below the first unit of the next row,
and the two are joined by a short metal1 link at the row's end. Every other joint is a metal1
bar between neighbours, as in one row, so no unit carries a lead that another lacks but for
the links. Each row holds the same number of units, the smallest odd number that lets R rows
hold N, and the last row's free places hold dummies. For example 132 units in 3 rows make rows
of 45, the last of 42 and three dummies.

Each port but B is a metal2 rail across the array, in the channel beside the heads it reaches.
In a channel between two rows the rails reached from the row below lie under those reached
from the row above, so that no two risers cross. A net with rails in several channels (or on
both sides of one) has them joined by a metal3 strap of its own at the array's right side,
with a via2 on each rail, and its label on the lowest rail.

With -chains the serpentine is split into chains of the given unit counts, in order, with an
open joint between each two. Each chain runs from its LO net to its HI net, and several chains
may share a net. The reference's conductance ladder is one such array.

| option | what it sets | taken |
|---|---|---|
| -w W | width of every unit | a width that the kit models: 0.35, 0.69, 1.41, 2.85 or 5.73 um |
| -l L | each unit's length as the kit's model takes it, the drawn body between the two contact heads plus 0.16 um, as Magic extracts it | 0.51 um or more (the shortest unit, below) |
| -units N | units in all | 1 or more |
| -taps {K ..} | joints brought out as ports T<K>, K units along the serpentine from its start | 1 to N - 1, each once, never an open joint |
| -dummy NET | the net of every dummy | B, a chain's net, or a port of its own by that name |
| -ring 0\|1 | a closed P-tap guard ring round the array, or else a P-tap strip below it, port B either way | 0 or 1 |
| -rows R | rows of the fold | 1 or more, as long as the last row holds a unit |
| -chains {{N LO HI} ..} | chains of N units from net LO to net HI, in order | N of 1 or more, upper-case nets other than B, T<K> and J<K>, LO not HI, the counts adding up to -units |

Without -chains the array is one chain from LO (unit 1) to HI (unit N), and its ports are HI,
LO, the taps T<K> in order, the dummies' own port where it has one, and B. With -chains the
ports begin with the chains' nets in the order they first appear. A joint that is neither a
tap nor open is labelled J<K> in the layout, as the netlist names it, for the benches to probe.

## res_taps: worst |V(tap) / V(HI) - k / N| x 100 over the fifteen corners (limit 1%)

HI on 1.8 V, LO, the body B and the dummies on 0 (benches/prims/res.sp); extraction "rc". An
array without trim taps is judged at its inner joints J1 to J(N-1), which the layout labels.

| instance | units, taps | worst tap_err_pct | at | tt_27 | area um2 |
|---|---|---|---|---|---|
| res_w0p35_l2_u4_taps3 | 4; T1, T2, T3 | 0.0165 | ss_rl_125 | 0.0158 | 38.2 |
| res_w0p35_l5_u64_taps7_ring | 64; every eighth joint | 0.0118 | ss_rh_125 | 0.0118 | 597 |
| res_w0p69_l5_u8_tap1_ring | 8; T4 | 0.0117 | ff_rh_125 | 0.0116 | 134 |
| res_w1p41_l10_u16_ring | 16; none (J1 to J15) | 0.0124 | ss_rl_125 | 0.0123 | 523 |
| res_w1p41_l20_u6_taps5 | 6; T1 to T5 | 0.0130 | ss_rh_125 | 0.0130 | 395 |
| res_w2p85_l4_u5 | 5; none (J1 to J4) | 0.0424 | ss_rl_125 | 0.0372 | 222 |
| res_w5p73_l3_u4_tap1 | 4; T2 | 0.0065 | ff_rh_125 | 0.0057 | 350 |
| res_w1p41_l4_u14_taps4_rows3 | 14 in 3 rows; T2, T5, T9, T12 | 0.0129 | ss_rl_125 | 0.0125 | 389 |
| res_w2p85_l3_u12_chains3_rows2 | 12 in 2 rows, 3 chains; T2 | **0.320** | ss_rl_125 | 0.272 | 549 |
| res_w0p35_l9p85_u132_ladder_rows3_ring | 132 in 3 rows, 12 chains; F and 120 joints | 0.0632 | ss_rl_125 | 0.0533 | 1556 |
| res_w0p69_l12p16_u1_ring | 1, over the kit's unit | 0.0100 | ss_rl_125 | 0.0067 | 84 |
| res_w0p69_l12p16_u9_tap1_rows3_ring | 9 in 3 rows; T1 | 0.0064 | ss_rl_125 | 0.0062 | 332 |

Most of the figure is the kit's own model, not the wiring: res_xhigh_po's body resistance
falls with the voltage from its body to one end (a tanh of V(sub, r1)), so units further up
the chain read lower, by about 0.012% at a tap on 1.8 V whatever the size; the schematic alone
reads 0.011 to 0.012% (`signoff sim signoff/prims.toml res --schematic --corner tt_27`). The
rest is the wire resistance of the leads, largest where the units are short and wide:
res_w2p85_l4_u5, 2.8 kohm a unit, reads 0.037% at tt_27 with "rc" and 0.012% with "c" (the
sign-off run of an earlier tree of issue 4 that gave the passive arrays parasitics "c"). Magic extracts each
unit with its ends in the other order than the netlist writes them; the resistor is symmetric
for LVS, and the model's one-ended body term moves the figure by under 0.002%.

A second simulation holds the figure to a hand calculation (tests/passive_bench.test): on stand-in
schematics with the end unit doubled, the worst tap of a 4-unit array reads 15% and the worst
joint of a 5-unit array 13.33%, which is 100 (N - 1) / (N (N + 1)), with the doubled unit at
either end.
The same is done for arrays of several chains. With the first unit doubled, the three-chain
array reads 9.72% and the ladder reads 8.89% at F, which now sits at 1/9 of NS. With the last
unit of a chain doubled they read 15% and 1.51%.

The folded arrays' figures are from the CI run of 8e540b6 (SIGNOFF PASS): drc, lvs and pex
pass on all five, and res_taps is met at all fifteen corners.

An array of several chains is driven so that every chain carries current, and each labelled
joint is held to the share that equal units give it. The ladder has NS on 1.8 V and VSS and B0
to B6 on 0 V. F then sits at 1/5 of NS, because one unit lies above it and four in parallel
below, and joint j of a branch of n units from NS sits at 1 - j / n. In
res_w2p85_l3_u12_chains3_rows2 the first two chains are eight units in series from TOP to
BOTTOM with MID at the fifth, and the third chain of four runs beside them. RB, a single unit,
has no joint of its own, so the bench puts the kit's unit of the same size below it and holds
the middle to 1/2.

res_w2p85_l3_u12_chains3_rows2 reads ten times the others but is still far inside the limit.
Its units are short and wide, about 2.1 kohm each, and TOP and BOTTOM each carry two chains'
current along their rails and metal3 straps. Its schematic reads 0.011% (the stand-in run of tests/passive_bench.test at tt, 27 C),
so the rest is wiring.

### The shortest unit

resarray takes a unit length from 0.51 um. The kit's model takes 0.50 um, but the body drawn
between the contact heads is l - 0.16 um, and Magic's DRC holds that body to 0.35 um in both
directions (poly.1a, "uhrpoly resistor width < 0.35um"). At l = 0.50 um the body would be 0.34
um and the cell would fail DRC, so resarray_params refuses it and names 0.51 um as the shortest
length. tests/resarray.test draws an array at 0.51 um with taps and a ring, which Magic's DRC
passes. It also draws a lone body of 0.34 um between two heads, rectangle by rectangle, which
Magic's DRC fails, beside one of 0.35 um, which it passes.

## mim_ratio: worst |C(i) / C(j) / drawn ratio - 1| x 100 over the fifteen corners (limit 2%)

The bottom plate driven with ac 1, every group's top plate held at 0 V and read at 100 kHz
(benches/prims/mim.sp); extraction "rc". The pattern is given top row first.

| instance | pattern | worst ratio_err_pct | at | C a group at tt_27, fF | area um2 |
|---|---|---|---|---|---|
| mim_w3_l3_r2c2_1to1 | AB/BA | 0 (2e-14) | | 46.5, 46.5 | 388 |
| mim_w4_l8_r2c4_1to1 | ABAB/BABA | 0 (2e-14) | | 299.0, 299.0 | 1314 |
| mim_w7_l7_r2c5_1to4 | BBABB/BBABB | 0.399 | ss_rl_m40 | 238.8, 951.8 | 2227 |
| mim_w5_l5_r2c3_1to1to1 | ABC/CBA | **0.549** | ss_rl_m40 | 121.0, 121.0, 120.4 | 981 |
| mim_w6_l6_r4c4_1to1to2 (the CMFB's) | CABC/CABC/CBAC/CBAC | 0.276 | ss_rl_m40 | 341.4, 341.4, 681.2 | 2107 |

Single-group arrays, judged by no row (c_ta_ff, printed by the same bench):

| instance | units | C at tt_27, fF | over the fifteen corners, fF | area um2 |
|---|---|---|---|---|
| mim_w2_l2_r2c2 | 4 of 2 x 2 um | 41.8 | 34.9 to 49.8 | 196 |
| mim_w5_l5_r3c3 | 9 of 5 x 5 um | 493.2 | 425.2 to 567.9 | 1019 |
| mim_w10_l10_r2c5_2pf (the reference's filter) | 10 of 10 x 10 um | **2093.6** | 1832.8 (ff_rl_125) to 2373.7 (ss_rh_m40) | 3689 |

The kit's typical unit is 2.0 fF/um2 over (w + 0.15) x (l + 0.15) um: the 2 pF array's ten
units give 2060.5 fF, and its wiring adds 33 fF. tests/passive_bench.test holds mim.sp to that
hand calculation on a schematic (the 3 x 3 um 1:1 array, 39.69 fF a group) and reads a unit
added to one group back as the ratio error it makes (50%, 25% and 12.5%), on A and on the last
group.

What is left of the error is the bus of each group, a metal3 line along the array 3.5 um from
the bottom plate's edge: its sidewall coupling to the plate adds the same to each group, so the
group with fewer units reads high (A of 1:4 by 0.35% at tt_27), and in 1:1:1 the third group,
whose bus lies behind A's, reads 0.48% low. The wires themselves add in proportion: each group
has as many wires in each column as its share of the ratio, each between two shields on the
bottom plate's net, so every wire sees the same neighbours. Two earlier drawings, tried on
scratch cells and worked out from the wiring capacitance that Magic extracted and the kit's
unit, did not: one wire a group in each column adds the same to every group, and put a 1:1:2
array of 4 x 4 um units about 7% off; as many unshielded wires as the ratio still put a 1:4
array of 5 x 5 um units about 4% off, for a lone wire beside the others takes more than a
quarter of what a bundle of four does (2.8 fF against 8.0 fF a column).

## The switch row

bricks::switchrow draws MOS devices side by side, each a switch with a gate of its own, inside
one closed guard ring. Each device is a row of fingers with shared diffusion on an island of
its own, drawn by mosrow with its own poly strap and li gate bus above the diffusion. The
islands stand 0.54 um apart, so that each bus can run on past its island's left end to a
metal1 riser in the gap, as gate_connector does at a mirror's end. The riser stands m1.2 clear
of the strips on both sides, and no drain riser comes near it. A net that is the source of any
device has its metal2 rail below the row, every other net has its rail above, and each net has
one rail, labelled as a port over its whole length. A net may thus serve as one device's drain
and another's gate, as X does in the start-up. The ring is port B and the devices' only body
tie: P-tap round NMOS, N-tap in an N-well round PMOS.

A device of an even number of fingers is drawn as S D S units that share their source strips.
An odd count ends in a unit of one finger, S D, which mosrow_plan now takes (`fingers 1`).
Every cell drawn before draws as before: the sweep's earlier cells, built before and after this
change, gave the same .mag files but for their timestamps. A device of one finger
gets a contact head on its gate in place of a strap. The devices need no dummies, since a
switch is matched to nothing.

| option | what it sets | taken |
|---|---|---|
| -type nmos\|pmos | the device type of every device | nmos or pmos |
| -w W, -l L | each finger's width and gate length (plain form) | the kit's sizes, as check_mos holds them |
| -fingers F | fingers of each device (plain form) | 1 or more |
| -count N | the number of equal devices M0 to M(N-1) (plain form) | 1 or more |
| -drains {..}, -gates {..} | a net for each device, D0.. and G0.. unless given | N nets, each once |
| -source NET | the source of every device, S unless given | one net |
| -devices {{..} ..} | in place of the five above, each device as a dict of name, w, l, fingers, drain, gate and source | one device or more, each name once |

A net may not be B, which is the ring, and no device may have its drain and source on one net.
The ports are the drains, then the gates, then the sources, each net once where it first
comes, then B. The netlist has one line a device with m set to its fingers.

The sweep holds seven switch rows. drc (KLayout and Magic), lvs and pex pass on all seven, and
`make ringcheck` passes them, in the CI run of 8e540b6 (SIGNOFF PASS). No bench judges a switch row. The size is that of the
layout's bounding box after GDS output, which adds the P implant round an NMOS ring, as
signoff's area figure takes it.

| instance | devices | ports | size um | area um2 |
|---|---|---|---|---|
| switch_n_w0p42_l0p15_f1_c1 | one NMOS, W 0.42 um, L 0.15 um, one finger | D0 G0 S B | 3.29 x 3.66 | 12.0 |
| switch_n_w8_l2_f6_c2 | two NMOS, W 8 um, L 2 um, six fingers each | D0 D1 G0 G1 S B | 32.49 x 12.24 | 397.7 |
| switch_p_w0p42_l0p15_f1_c2 | two PMOS, W 0.42 um, L 0.15 um, one finger each | D0 D1 G0 G1 S B | 4.66 x 4.82 | 22.4 |
| switch_p_w2_l0p5_f4_c3 | three PMOS, W 2 um, L 0.5 um, four fingers each | D0 D1 D2 G0 G1 G2 S B | 15.07 x 7.40 | 111.4 |
| switch_n_w5_l0p15_f2_c7_ladder (the reference's ladder switches) | seven NMOS, W 5 um, L 0.15 um, two fingers each | B0 to B6, TRIM0 to TRIM6, VSS, B | 13.86 x 14.24 | 197.4 |
| switch_n_startup (the reference's start-up) | MSI, W 0.42 um, L 1 um, and MSS, W 1 um, L 4 um, one finger each | VDD X VG VSS B | 9.25 x 4.74 | 43.8 |
| switch_p_mixed | three PMOS of 3, 1 and 2 fingers and three sizes, on two sources | OA OB OC GA GB GC VDD VB B | 9.47 x 9.90 | 93.7 |

tests/switchrow.test holds the ladder switches and the start-up to design/bmr/sizes.tcl (sw_w,
sw_l, sw_fingers and trim_bits, su_w, su_l, su_sense_w and su_sense_l). It also draws rows of
one, two and seven devices, devices of one and three fingers, and unequal widths in both
orders, each clean in Magic's DRC, and runs the ring check on an NMOS and a PMOS row.

## The ladder bench

The reference's trim ladder is to be drawn as a folded resistor array and a switch row, and
held with them in a test cell, ladder_w0p35_l9p85_bits7, wired as the reference will wire it.
benches/prims/ladder.sp compares that cell with the schematic's own ladder. Both have NS held at
0.1 V, about the drop across R in the reference (the budget's 2.5 uA a branch, design review
R9, across about 41 kOhm at the middle code), and both take
the same TRIM bits from VDD. At codes 0, 1, 2, 4, 8, 16, 32, 63, 64 and 127 the bench reads
R = V(NS) / I of each. The codes of one bit give every bit's weight alone, so that two swapped
bits show as well as a wrong weight. It prints r_err_pct, the largest |R_dut / R_sch - 1| x 100
over those codes, and both resistances at codes 0, 1, 63, 64 and 127 in kOhm for the datasheet.
A code at which no current into NS can be read stops the run with an error, and no figure is
printed.

| port | what it is |
|---|---|
| NS | the top of the ladder, ns in the reference |
| VSS | the bottom of the ladder, the switches' sources and the substrate |
| TRIM0 to TRIM6 | the bits, VDD high; TRIMk switches branch k, of 2^(6-k) units, to VSS |

The schematic's ladder, bmr_ladder_schematic with the same ports, is copied out of
design/bmr/bmr.spice by benches/prims/ladder_schematic.tcl into ladder_schematic.inc, which the
bench includes. `tclsh benches/prims/ladder_schematic.tcl` writes it again. The generator copies
the lines of .subckt bmr and the subcircuits they use, and renames only ns to NS. The
subcircuits are defined inside bmr_ladder_schematic, because ngspice keeps the first of two
definitions of one name and ignores the other: a test cell whose netlist also defined a bmr_unit
would otherwise be simulated with one of the two ladders' units. A ladder line that is missing,
given twice or unknown to it (an eighth branch, a sixth fixed unit), a device of bmr outside the
ladder on one of its joints, or a subcircuit that the file does not define stops it, and nothing
is written. tests/ladder_bench.test fails when the committed copy differs from what it writes.

With ideal switches the ladder's conductance is (0.8 + code / 64) / R_u, with R_u = 72.44 kOhm,
one unit at tt_27 (analysis/kit_params.txt). The schematic reads 90.549 kOhm at code 0, where
no switch conducts and the hand figure is 90.549 kOhm, and 26.029 kOhm at code 127, 0.05 % above
the hand figure of 26.016 kOhm, which is the seven switches' share. Stand-ins in place of the
test cell read as follows at tt_27 (tests/ladder_bench.test). Each hand figure takes ideal
switches, and the switch in series with branch 6 accounts for the difference.

| stand-in | r_err_pct | hand figure |
|---|---|---|
| the schematic's ladder | 2.2e-10 | 0 |
| XRF5 of two units, the fixed part 0.7778 units of conductance | 2.857 | 0.8 / 0.7778 - 1 = 2.857, at code 0 |
| branch 6 of two units | 38.41 | 1.8 / 1.3 - 1 = 38.46, at code 64 |
| the bits wired in reverse order | 120.56 | 1.8 / 0.8156 - 1 = 120.69, at code 64 |
| branch 6's switch open | 124.87 | 1.8 / 0.8 - 1 = 125, at code 64 |
| a cell of one bmr_unit of its own, two units in series | 456.6 | R_dut 2 R_u = 144.88 kOhm at every code |
| a cell without the port TRIM6, or no cell | ngspice stops | |
| NS open inside the cell, or the source on NS gone | the run stops at code 0 | |

## The ladder test cell

ladder_w0p35_l9p85_bits7 (lib/ladder.tcl) holds the reference's ladder array,
res_w0p35_l9p85_u132_ladder_rows3_ring, and its switch row, switch_n_w5_l0p15_f2_c7_ladder, as
sub-cells of one cell, with the very options of those two sweep instances (tests/ladder.test
holds them equal). The switch row sits below the array, and each net that both hold (B0 to B6
and VSS) runs on a metal3 strap from the one's metal2 rail to the other's, as the reference's
top will wire them. Each guard ring is tied to its own sub-cell's VSS rail, so the substrate is
VSS, and the cell's ports are NS, VSS and TRIM0 to TRIM6. Magic writes the sub-cells beside the
cell, and signoff flattens it for drc and lvs and extracts it with "rc" for the bench.

No row of the specification names this figure, so signoff/prims.toml holds it to a row of the
project's own, ladder_r, at the 1 % of res_taps. It is met at every corner. The drawn ladder
reads higher than the schematic's at every code, most at code 127, where all seven branches
conduct in parallel and the leads and straps weigh most against the ladder's own 26 kOhm.

| corners | r_err_pct | R at code 0, kOhm (drawn, schematic) | R at code 127, kOhm (drawn, schematic) |
|---|---|---|---|
| tt_27 | 0.201 | 90.622, 90.549 | 26.082, 26.029 |
| ss_rh and ff_rh, every temperature | 0.175 | 104.20, 104.12 (27 C) | 29.983, 29.931 (27 C) |
| ss_rl and ff_rl, every temperature | 0.237 | 77.048, 76.973 (27 C) | 22.183, 22.130 (27 C) |

The figures are from the CI run of 8e540b6, whose worst is 0.237 % at ff_rl_m40. The cell measures
2006 um2, the array 1556 um2 and the switch row 197 um2 of it.

## Looking at a layout

`make render CELL=NAME` builds the cell if it is missing, has Magic write its GDS into
build/render/NAME.gds (the GDS that signoff judges a .mag as), and draws the top cell into
build/render/NAME.png, 1200 pixels wide unless `WIDTH=` says otherwise. The drawing is
tools/render_layout.py, run with the Python that holds KLayout's module:

    $PYTHON_EXE tools/render_layout.py build/render/NAME.gds build/render/NAME.png --width 1200

Each layer has a colour of its own: nwell, diff, tap, poly, the res_xhigh_po markers (urpm,
rpm and poly.res), li, metal1 to metal4, the contacts and vias between them, and the MiM
layer capm. Port labels are written in black. A GDS holding none of these layers, a width
outside 100 to 8000 pixels, or a file with several top cells and no `--cell` fails. A cell
that signoff lists can also be written by `signoff extract signoff/prims.toml NAME`, into
build/extracted/NAME.gds.
