# Hand analysis of the beta-multiplier reference

The sizes of the reference (design/bmr/sizes.tcl) come from the equations of "Process and
Temperature Performance of a CMOS Beta-Multiplier Voltage Reference" (Liu and Baker), sections
II and III, held against the kit's own models at the fifteen locked corners. Every figure here
is a prediction to compare with the schematic's benches, never a pass mark.

    make kit_params   # tclsh analysis/kit_params.tcl: 15 ngspice runs, writes analysis/kit_params.txt
    make analysis     # tclsh analysis/bmr.tcl: prints the tables and writes them below

## The ladder

R, from M2's source ns to VSS, is a conductance ladder of one unit of res_xhigh_po, W 0.35 um
and L 9.85 um as the model takes it (the drawn body plus 0.16 um). A fixed part is always in.
Beside it, branch k (k = 0 to 6) holds 2^(6-k) units in series and is switched at its VSS end by
TRIMk, so that its conductance is 2^k LSB, where one unit alone is 64 LSB. The fixed part is one
unit in series with four in parallel, 1.25 units or 51.2 LSB, so that every resistor of the
ladder is the same unit. Over the codes 0 to 127

    G(code) = (51.2 + code) LSB,    R(code) = 64 u / (51.2 + code),

for a unit of u Ohm, from 1.25 u at code 0 down to 0.359 u at code 127. The switches' Ron is not
counted. Each switch is two fingers of 5 um by 0.15 um, 75.9 Ohm at tt_27 with its gate at
1.8 V, 0.10 % of the 72.4 kOhm of the shortest branch (a run of
benches/review/ladder_switch_ron.sp on the same tree as the tables). The ladder holds 132 units
in all.

With this law Vref rises with the code in equal steps by equation (5), because Vref - VTHN is
proportional to the conductance. The series ladder that it replaced stepped as 1/R^2, so that
its largest step lay at the code of least R (19.3 mV by the equations, design review R16).

## What the kit gives (analysis/kit_params.tcl)

M1 is run as drawn (nfet_01v8, W 1 um, L 4 um, two fingers, one line a finger, source and body
on VSS) as a diode from a current source at 1.5 and 3.5 uA, 0.6 and 1.4 times the planned
2.5 uA branch. The square law through the two points gives sqrt(beta1/2) = (sqrt(Ib) -
sqrt(Ia)) / (VGSb - VGSa) and VTHN = VGSa - sqrt(2 Ia / beta1). A third current is the test's:
tests/analysis.test runs its own op at 2.5 uA and holds the VGS that the fit predicts to the
simulated one within 3 mV.

M2's body effect, eta, is neglected by the paper. M2's source sits I R (about 0.1 V) above VSS
with its body on VSS, so its VTH rises by eta I R, where eta = dVTH/dVSB from VGS at 2.5 uA with
VSB = 0 and 0.1 V (0.22 to 0.23 at every corner). Equations (1) to (3) then give equations (4)
and (5) with R replaced by (1 + eta) R, and the R that a target needs is 18 % less than the
paper's equation says. Both are in the trimmed table, and every other figure takes eta.

One ladder unit (r_w and r_l of design/bmr/sizes.tcl) carries 2.5 uA with its body and substrate
on VSS. The kit's `.lib` sections ss and ff carry nominal resistors, so each corner loads the kit
as signoff does, with the resistor corner's own files (design review R16):

| corner | ladder unit (kOhm) |
|---|---|
| ss_rl_27 | 61.58 |
| tt_27 | 72.44 |
| ss_rh_27 | 83.30 |

tests/analysis.test holds ss_rh_27 apart from tt_27. The unit's resistance hardly depends on its
voltage. At 0.5 uA a scratch op of tt_27 read it within 0.001 % of the figure at 2.5 uA.

The temperature slopes (dVTHN/dT, and those of beta1 and of the unit) are taken at each corner's
temperature from the parabola through its group's -40, 27 and 125 C points, with the same
transistor and resistor corner. As ngspice evaluates the kit's model, the unit moves by under
0.1 % from -40 to 125 C, against beta1's -0.2 to -0.4 %/K, so the zero-TC condition rests
almost wholly on beta1's slope.

Each corner is one ngspice run, one thread, in build/analysis/kit/CORNER/. The corners run side
by side, KIT_JOBS at a time (2 unless the environment sets it).

## Equations used

With c = 2 (1 - 1/sqrt(K)) (1 at K = 4) and Reff = (1 + eta) R:

- current, equation (4): I = c^2 / (2 Reff^2 beta1);
- reference, equation (5): Vref = VTHN + c / (Reff beta1);
- zero TC, equations (6), (8) and (9) with the kit's slopes: dVTHN/dT = Vov (alpha_R +
  alpha_beta), so Vov0 = (dVTHN/dT) / (alpha_R + alpha_beta) and R0 = c / (beta1 Vov0) / (1 + eta);
- TC at the trimmed code: equation (6) over vtarget;
- loop gain, equation (11): 1 / (2 - sqrt(1/K)), 0.667 at K = 4 and 1 at K = 1. The gm form of
  equation (10) waits for the schematic's operating point (design review R8).

The trimmed current does not depend on R: at the code that meets vtarget, I = beta1 (vtarget -
VTHN)^2 / 2, so M1's W/L and the spread of VTHN alone set the current table (design review R9).
With the ladder's law, equation (5) reads

    Vref = VTHN + c (51.2 + code) / (64 u (1 + eta) beta1),

so every step between adjacent codes of a corner is c / (64 u (1 + eta) beta1), and the code
that meets vtarget is 64 u (1 + eta) beta1 (vtarget - VTHN) / c - 51.2 (the exact code of the
trimmed table). The script still steps every code and takes the largest and least step over
them (design review R16). They agree to rounding, so a step is counted larger only when it
exceeds another by more than a part in 10^9, and the lowest code of equal steps is named.

## Range and steps

Three demands meet at the unit and the fixed part (design review R10, R11 and R16):

1. The range must hold vtarget at every corner, with margin. The ff_rh corners need the most
   conductance in LSB and the ss_rl corners the least, about half as much.
2. Every step over every code must stay under the specification's trim_step limit of 10 mV.
3. The LSB at the trimmed code of the steepest corner should be a few mV.

By the equations, the exact codes run from 32.8 (ss_rl_m40) to 111.2 (ff_rh_m40), inside 0 to
127 with 32 codes to spare below and 15 above. The step of a corner is the same at every code
and runs from 1.07 mV (ff_rh_m40) to 2.87 mV (ss_rl_125), where beta1 is least and the unit low.

## Current budget (design review R9)

The supply current is 3 I, the branches of M1 and M2 and the IBIAS copy. RB carries M2's
current from the PMOS gates down to their cascodes' gates and RBN carries M1's from the NMOS
cascodes' gates down to vg, so neither adds a branch, and the start-up has no static branch.
The table below gives it trimmed at every corner, from 3.53 uA (ss_rh_m40, above the 1 uA
floor) to 10.16 uA (ff_rh_125), inside the specification's 20 uA. The schematic's op bench is
the one signed off (docs/bmr.md).

## Worked example at tt_27

From analysis/kit_params.txt at tt_27, VTHN = 0.54387 V, beta1 = 103.208 uA/V^2, eta = 0.2268
and u = 72.439 kOhm. K = 4, so c = 1.

At the middle code 64 (TRIM6 high, every other bit low), G = 51.2 + 64 = 115.2 LSB and R = 64 x
72.439 / 115.2 = 40.244 kOhm, so Reff = 1.2268 x 40.244 = 49.371 kOhm. Equation (4) gives I = 1 /
(2 x 49371^2 x 103.208e-6) = 1.987 uA, and equation (5) gives Vref = 0.54387 + 1 / (49371 x
103.208e-6) = 0.54387 + 0.19625 = 0.7401 V.

To trim to 0.75 V, Reff = 1 / (103.208e-6 x 0.20613) = 47.005 kOhm, so R = 47.005 / 1.2268 =
38.315 kOhm (the paper's equation without eta asks for 47.0 kOhm). That is G = 64 x 72.439 /
38.315 = 121.0 LSB, the exact code 69.8. Code 70 gives R = 64 x 72.439 / 121.2 = 38.252 kOhm,
Reff = 46.927 kOhm and Vref = 0.54387 + 0.20647 = 0.75034 V, an error of +0.34 mV. Code 69 gives
0.74864 V, -1.36 mV, so 70 is kept. I = 103.208e-6 x 0.20647^2 / 2 = 2.200 uA, 6.60 uA in all.

Every step is 1 / (64 x 72439 x 1.2268 x 103.208e-6) = 1.704 mV, from Vref = 0.6311 V at code 0
to 0.8474 V at code 127.

tests/analysis.test holds the script's figures at tt_27 to these within 1 %.

## Against the schematic's trim bench

The schematic's figures below come from its trim bench in the CI run of 50cc346, every code
stepped at 1.8 V at each corner. They are the ones signed off.

| corner | exact code, equations | trimmed code, equations | trimmed code, schematic |
|---|---|---|---|
| tt_m40 | 68.0 | 68 | 54 |
| tt_27 | 69.8 | 70 | 61 |
| tt_125 | 66.1 | 66 | 60 |
| ss_rh_m40 | 62.5 | 62 | 45 |
| ss_rh_27 | 68.1 | 68 | 56 |
| ss_rh_125 | 67.4 | 67 | 59 |
| ss_rl_m40 | 32.8 | 33 | 20 |
| ss_rl_27 | 37.0 | 37 | 28 |
| ss_rl_125 | 36.5 | 36 | 30 |
| ff_rh_m40 | 111.2 | 111 | 97 |
| ff_rh_27 | 109.2 | 109 | 101 |
| ff_rh_125 | 101.0 | 101 | 95 |
| ff_rl_m40 | 68.9 | 69 | 58 |
| ff_rl_27 | 67.4 | 67 | 61 |
| ff_rl_125 | 61.3 | 61 | 56 |

The schematic trims at codes 20 to 101, the equations at 33 to 111. At every corner the schematic
needs fewer codes, 5 to 8 fewer at 125 C and 11 to 17 fewer at -40 C, so its Vref at a given
conductance is higher than equation (5) gives. Its largest step over every code is 3.73 mV at
ss_rl_125, where the equations give 2.87 mV at the same corner, and the least of the corners'
largest steps is 1.22 mV, against 1.07 mV by the equations. Both lie well under the trim_step
limit of 10 mV.

At tt_27 the run of benches/review/bmr_table1_compare.tcl (below) gives every code's Vref of the
same circuit. The schematic's Vref lies 28 mV above the equations' at code 0 (0.6591 against
0.6311 V) and 8 mV above at code 127 (0.8550 against 0.8474 V), so its mean step, 1.54 mV, is
less than the equations' 1.70 mV. Its steps are not equal: 1.41 mV at the carry from 63 to 64
and 1.73 mV at the last, between codes 126 and 127, where R is least. The equations leave out
what could bend the law (the square law away from its fit points, the cascodes' hold on M1's
and M2's drains, the output conductances and the switches' Ron), and this analysis does not
separate them.

## Table 1 of the paper

tests/fixtures/liu_baker_table1.csv is Table 1 (section V) as extracted by
tools/extract_table1.tcl. Its rows fall by about 40 mV per kOhm. The last row (22.015 kOhm,
1.7503 V) breaks monotonicity, and tests/table1.test asserts that exactly that row is flagged.

    tclsh benches/review/bmr_table1_compare.tcl [CORNER]     # tt_27 unless named

The script reads the schematic's own Vref against R with the same procs. It steps every code
of design/bmr/bmr.spice at 1.8 V, driven as the benches drive it (benches/bmr/dut.inc, with its
solver guides, and the node check of benches/bmr/op_check.inc after every op), at the trim
bench's reltol of 1e-6. R at each code is ladder_r of the unit in analysis/kit_params.txt. It
makes one ngspice run, one thread, in build/review/table1/CORNER/, and prints for each table the
rows that break a monotone R against Vref and the slope dVref/dR over the monotone rows, for
the whole ladder and for the 17 codes about the one nearest 0.75 V. At tt_27 (`tclsh
benches/review/bmr_table1_compare.tcl tt_27` on the tree of 4891eb6, whose circuit is that of
the CI run):

| table | rows | R (kOhm) | Vref (V) | breaks | slope over the monotone rows (mV/kOhm) |
|---|---|---|---|---|---|
| Table 1 | 11 | 20.532 to 22.015 | 1.8503 to 1.7503 | the last row | -40.54 |
| schematic, tt_27, every code | 128 | 90.549 to 26.016 | 0.6591 to 0.8550 | none | -3.11 |
| schematic, tt_27, codes 53 to 69 | 17 | 44.492 to 38.570 | 0.7387 to 0.7622 | none | -3.97 |

By equation (5) at K = 4, dVref/dR = -(Vref - VTHN) / R (with M2's body effect too). The paper's
1.8 V reference on a 0.8 V threshold over about 21 kOhm gives about -48 mV/kOhm, near its table.
This design's 0.21 V of overdrive over 38.3 kOhm at tt_27 gives -5.4 mV/kOhm, where the
schematic reads -4.0 about the trimmed code. Note that Vref is linear in the ladder's
conductance, not in R, so the slope over every code is a fit to a curve. The schematic's Vref
rises with every code, and no row breaks monotonicity.

## The scripts

analysis/analysis.tcl loads one proc a file from analysis/procs/, all in namespace analysis,
in plain Tcl 8.6 (tclsh, and Magic for the tests). Each refuses what it cannot use with an
error that names it, never a zero.

| proc | takes | gives |
|---|---|---|
| read_sizes | design/bmr/sizes.tcl, evaluated in a safe interpreter | a dict of every variable it sets, each a finite number. K, m1_w, m1_l, m1_fingers, ibranch_ua, r_w, r_l, r_fixed_series, r_fixed_parallel and trim_bits must be set and positive, and the counts whole |
| ladder | those sizes | a dict of series, parallel, bits, codes, branches (units of each branch from bit 0), lsb_units (64) and fixed_lsb (51.2). No bit or no parallel unit is refused |
| ladder_r | a ladder, the unit in Ohm and a code | R in Ohm, the switches' Ron not counted. A code outside the ladder's is refused |
| code_steps | Vref at every code | the largest step and the lower code of its pair, and the least step |
| trim_plan | K, beta1, VTHN, the unit, a ladder, vtarget and eta | the code nearest vtarget (design review R18), its Vref and error, the LSB there (the larger of its two steps, R11), the largest and least step over every code (R16), whether vtarget lies between the end codes' Vref, and R and I at the code |
| corner_table | sizes, the kit's figures and the locked corners | a dict of every corner's figures, in the lock's order. A corner missing from the kit, or a group without three temperatures, is refused |
| analysis_md | sizes and that table | the generated part of this document |

analysis/bmr.tcl writes the tables between the two marker lines below and leaves the rest of
this document as it is.

## Tables

<!-- generated by analysis/bmr.tcl: begin -->

Made by `make analysis` (tclsh analysis/bmr.tcl) from design/bmr/sizes.tcl and analysis/kit_params.txt (made by `make kit_params`: tclsh analysis/kit_params.tcl, one ngspice run a corner). Predictions by equations (4) to (11), never pass marks.

Sizes: K = 4; M1 nfet_01v8 W = 1 um, L = 4 um, 2 fingers; ladder unit res_xhigh_po W = 0.35 um, L = 9.85 um (28.14 squares of body as the model takes it); a fixed part of 1 unit in series with 4 in parallel (51.2 LSB) and 7 branches of 1 to 64 units, codes 0 to 127. R = 64 units / (51.2 + code).

Loop gain by equation (11): 0.667.

### Untrimmed (middle code 64) and the kit's figures

| corner | VTHN (V) | beta1 (uA/V^2) | eta | unit (kOhm) | dVTHN/dT (mV/K) | beta1 slope (%/K) | unit slope (ppm/K) | R mid (kOhm) | I mid (uA) | Vref mid (mV) | R zero-TC (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 0.5946 | 134.61 | 0.2293 | 72.43 | -0.797 | -0.408 | 4 | 40.24 | 1.518 | 744.7 | 30.89 |
| tt_27 | 0.5439 | 103.21 | 0.2268 | 72.44 | -0.716 | -0.377 | -1 | 40.24 | 1.987 | 740.1 | 41.54 |
| tt_125 | 0.4794 | 76.59 | 0.2221 | 72.40 | -0.599 | -0.202 | -9 | 40.22 | 2.702 | 745.1 | 36.19 |
| ss_rh_m40 | 0.6133 | 126.95 | 0.2292 | 83.29 | -0.797 | -0.407 | 4 | 46.27 | 1.217 | 751.8 | 32.73 |
| ss_rh_27 | 0.5627 | 97.40 | 0.2267 | 83.30 | -0.714 | -0.375 | -1 | 46.28 | 1.593 | 743.6 | 43.98 |
| ss_rh_125 | 0.4987 | 72.51 | 0.2219 | 83.26 | -0.592 | -0.197 | -9 | 46.25 | 2.159 | 742.8 | 37.70 |
| ss_rl_m40 | 0.6133 | 126.95 | 0.2292 | 61.57 | -0.797 | -0.407 | 4 | 34.21 | 2.228 | 800.7 | 32.73 |
| ss_rl_27 | 0.5627 | 97.40 | 0.2267 | 61.58 | -0.714 | -0.375 | -2 | 34.21 | 2.915 | 807.4 | 43.98 |
| ss_rl_125 | 0.4987 | 72.51 | 0.2219 | 61.55 | -0.592 | -0.197 | -10 | 34.19 | 3.951 | 828.8 | 37.71 |
| ff_rh_m40 | 0.5757 | 142.24 | 0.2294 | 83.29 | -0.797 | -0.408 | 4 | 46.27 | 1.086 | 699.3 | 29.27 |
| ff_rh_27 | 0.5250 | 108.97 | 0.2269 | 83.30 | -0.719 | -0.378 | -1 | 46.28 | 1.423 | 686.6 | 39.40 |
| ff_rh_125 | 0.4601 | 80.61 | 0.2224 | 83.26 | -0.604 | -0.206 | -9 | 46.25 | 1.940 | 679.5 | 34.80 |
| ff_rl_m40 | 0.5757 | 142.24 | 0.2294 | 61.57 | -0.797 | -0.408 | 4 | 34.21 | 1.988 | 742.9 | 29.26 |
| ff_rl_27 | 0.5250 | 108.97 | 0.2269 | 61.58 | -0.719 | -0.378 | -2 | 34.21 | 2.605 | 743.6 | 39.40 |
| ff_rl_125 | 0.4601 | 80.61 | 0.2224 | 61.55 | -0.604 | -0.206 | -10 | 34.19 | 3.551 | 756.9 | 34.80 |

### Trimmed to vtarget (the code closest to it)

| corner | R for vtarget, paper / with eta (kOhm) | exact code | code | Vref error (mV) | I (uA) | I total (uA) | LSB there (mV) | steps over every code, least to largest (mV) | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 47.79 / 38.88 | 68.0 | 68 | -0.06 | 1.625 | 4.88 | 1.30 | 1.30 to 1.30 | -218 |
| tt_27 | 47.01 / 38.32 | 69.8 | 70 | +0.34 | 2.200 | 6.60 | 1.70 | 1.70 to 1.70 | 82 |
| tt_125 | 48.26 / 39.49 | 66.1 | 66 | -0.32 | 2.796 | 8.39 | 2.31 | 2.31 to 2.31 | -68 |
| ss_rh_m40 | 57.64 / 46.89 | 62.5 | 62 | -0.59 | 1.175 | 3.53 | 1.20 | 1.20 to 1.20 | -324 |
| ss_rh_27 | 54.83 / 44.69 | 68.1 | 68 | -0.13 | 1.706 | 5.12 | 1.57 | 1.57 to 1.57 | -16 |
| ss_rh_125 | 54.89 / 44.92 | 67.4 | 67 | -0.89 | 2.273 | 6.82 | 2.12 | 2.12 to 2.12 | -129 |
| ss_rl_m40 | 57.64 / 46.89 | 32.8 | 33 | +0.25 | 1.190 | 3.57 | 1.63 | 1.63 to 1.63 | -319 |
| ss_rl_27 | 54.83 / 44.69 | 37.0 | 37 | +0.05 | 1.709 | 5.13 | 2.12 | 2.12 to 2.12 | -15 |
| ss_rl_125 | 54.89 / 44.92 | 36.5 | 36 | -1.39 | 2.264 | 6.79 | 2.87 | 2.87 to 2.87 | -131 |
| ff_rh_m40 | 40.35 / 32.82 | 111.2 | 111 | -0.25 | 2.153 | 6.46 | 1.07 | 1.07 to 1.07 | -116 |
| ff_rh_27 | 40.78 / 33.24 | 109.2 | 109 | -0.26 | 2.753 | 8.26 | 1.40 | 1.40 to 1.40 | 176 |
| ff_rh_125 | 42.80 / 35.01 | 101.0 | 101 | +0.01 | 3.387 | 10.16 | 1.90 | 1.90 to 1.90 | -5 |
| ff_rl_m40 | 40.35 / 32.82 | 68.9 | 69 | +0.18 | 2.164 | 6.49 | 1.45 | 1.45 to 1.45 | -114 |
| ff_rl_27 | 40.78 / 33.24 | 67.4 | 67 | -0.70 | 2.742 | 8.23 | 1.90 | 1.90 to 1.90 | 174 |
| ff_rl_125 | 42.80 / 35.01 | 61.3 | 61 | -0.79 | 3.368 | 10.10 | 2.58 | 2.58 to 2.58 | -7 |

Summary:

- vtarget inside the ladder's range at 15 of 15 corners.
- trimmed codes 33 to 111 of 0 to 127.
- most total current: 10.16 uA at ff_rh_125.
- least total current: 3.53 uA at ss_rh_m40.
- largest step over every code: 2.87 mV at ss_rl_125.
- least of the corners' largest steps: 1.07 mV at ff_rh_m40.
- largest LSB at the trimmed code: 2.87 mV at ss_rl_125.
- most positive TC: 176 ppm/C at ff_rh_27.
- most negative TC: -324 ppm/C at ss_rh_m40.

<!-- generated by analysis/bmr.tcl: end -->
