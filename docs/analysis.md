# Hand analysis of the beta-multiplier reference

The sizes of the reference (design/bmr/sizes.tcl) come from the equations of "Process and
Temperature Performance of a CMOS Beta-Multiplier Voltage Reference" (Liu and Baker), sections
II and III, held against the kit's own models at the fifteen locked corners. Every figure here
is a prediction to compare with the schematic's benches, never a pass mark.

    make kit_params   # tclsh analysis/kit_params.tcl: 15 ngspice runs, writes analysis/kit_params.txt
    make analysis     # tclsh analysis/bmr.tcl: prints the tables and writes them below

## What the kit gives (analysis/kit_params.tcl)

- **VTHN and beta1** of M1 as drawn (nfet_01v8, W 1 um, L 4 um, two fingers, one line a finger,
  source and body on VSS), run as a diode from a current source at 1.5 and 3.5 uA (0.6 and 1.4
  times the planned 2.5 uA branch). The square law through the two points gives
  sqrt(beta1/2) = (sqrt(Ib) - sqrt(Ia)) / (VGSb - VGSa) and VTHN = VGSa - sqrt(2 Ia / beta1).
  A third current is the test's: tests/analysis.test runs its own op at 2.5 uA and holds the
  VGS that the fit predicts to the simulated one within 3 mV.
- **eta**, M2's body effect. The paper neglects it, but M2's source sits I R (about 0.1 V)
  above VSS with its body on VSS, so its VTH rises by eta I R, eta = dVTH/dVSB from VGS at
  2.5 uA with VSB = 0 and 0.1 V (0.22 to 0.23 at every corner). Equations (1) to (3) then give
  equations (4) and (5) with R replaced by (1 + eta) R: the R that a target needs is 18 % less
  than the paper's equation says. Both are in the trimmed table; every other figure takes eta.
- **R unit**: one res_xhigh_po unit as the layout draws it (W 2.85 um, L 1.06 um as Magic
  extracts it: body plus 0.16 um) at 2.5 uA, body and substrate on VSS. The kit's `.lib` sections
  ss and ff carry nominal resistors, so each corner loads the kit as signoff does, with the
  resistor corner's own files (design review R16): the unit reads 806 Ohm at tt_27, 924 at
  ss_rh_27 and 687 at ss_rl_27 (tests/analysis.test holds ss_rh_27 apart from tt_27).
- **Temperature slopes**: dVTHN/dT, the slope of beta1 and of the R unit at each corner's
  temperature, from the parabola through its group's -40, 27 and 125 C points (same transistor
  and resistor corner). The R unit, as ngspice evaluates the kit's model, moves by only about
  -4 % from 27 to 125 C and -0.6 % from 27 to -40 C (tt): its slope is small beside beta1's
  (-0.2 to -0.4 %/K), so the zero-TC condition rests almost wholly on beta1's slope.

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
The step between adjacent codes is c u / (beta1 Reff^2) for a unit u (with eta): at the trimmed
code about 2 I (1 + eta) u, and largest at the code of least R, which is the highest code here
(the ladder shorts segments as the code rises), as design review R16 says.

## The ladder chosen

Three demands meet at the unit u and the fixed part (design review R10, R11 and R16):

1. range: vtarget must be inside the ladder at every corner, with margin. The least R is
   needed at the ff_rh corners, the most at the ss_rl corners: about 1.9 times as much;
2. every step over every code at most 10 mV: the step at the least R goes as 1/R^2, and is
   largest where beta1 is small and the unit low (ss_rl_125);
3. an LSB of a few mV at the trimmed code of the steepest corner (ff_rh_125).

Since the least R is pinned by (1), the largest step in (2) grows with u, and its ratio to the
LSB of (3) is set by the spread of the needed R over the corners. By equations (4) and (5) alone
this asked for a 405 Ohm unit, 64 fixed units and 7 bits (the first run of this analysis, with a
predicted largest step of 8.2 mV). A first run of the schematic over all 128 codes of that
ladder at every corner (a scratch deck, not kept) read steps of at most 3.1 mV, and the ladder
was redrawn with a unit of twice the size and 6 bits. That first schematic, though, compressed
Vref at the codes of least R: with two units of RB and PMOS mains 2 um wide, M2's drain had too
little room at high current, as the line study found (docs/bmr.md). With the room restored
(one unit of RB, mains 4 um wide) the schematic's steps grew to 10.3 mV at one carry, and the
ladder now in design/bmr/sizes.tcl is: u = 806 Ohm at tt_27 (res_xhigh_po W 2.85 um, L 1.06 um),
29 fixed units and 6 binary bits of 1, 2, ..., 32 units, codes 0 to 63, each switch eight
fingers. The tables below are the hand analysis of that ladder: trimmed codes 24 to 56, the
largest step 19.3 mV at the least R; the schematic's trim bench reads at most 9.9 mV
(docs/bmr.md). The equations place the trim and size the current well, but overstate the steps
about twice at the least R, where the square law, fitted at 1.5 and 3.5 uA, overstates the
current at a large overdrive; the schematic's figures are the ones signed off.

Left out here, and measured by the schematic's benches: each closed switch's Ron (every switch
is eight fingers of 5 um by 0.15 um, 19.6 Ohm at tt_27 against the 806 Ohm unit, design
review R10),
the PMOS mirror's and M2's output conductance, and the square law's error away from its two fit
points.

## Current budget (design review R9)

The supply current is 3 I: M1's and M2's branches and the IBIAS copy. The cascodes bias
themselves (M2's current through a resistor between the main and the cascode gates), and the
start-up has no static branch. The table below gives it trimmed at every corner: from 3.57 uA
(ss_rl_m40, above the 1 uA floor) to 10.13 uA (ff_rl_125), inside the specification's 20 uA;
the schematic's op bench reads 3.59 to 10.19 uA (docs/bmr.md).

## Worked example at tt_27

From analysis/kit_params.txt at tt_27: VTHN = 0.54387 V, beta1 = 103.208 uA/V^2, eta = 0.2268,
u = 805.84 Ohm; K = 4, so c = 1.

- Middle code 32 (bit 5 high, its segment of 32 units shorted): 29 + 31 = 60 units, R =
  48.350 kOhm, Reff = 1.2268 x 48.350 = 59.316 kOhm. Equation (4): I = 1 / (2 x 59316^2 x
  103.208e-6) = 1.377 uA. Equation (5): Vref = 0.54387 + 1 / (59316 x 103.208e-6) = 0.54387 +
  0.16335 = 0.7072 V.
- Trim to 0.75 V: Reff = 1 / (103.208e-6 x 0.20613) = 47.005 kOhm, R = 47.005 / 1.2268 =
  38.315 kOhm = 47.55 units (the paper's equation without eta: 47.0 kOhm). Code 44 leaves 48
  units: Reff = 47.453 kOhm, Vref = 0.54387 + 0.20418 = 0.74805 V, an error of -1.95 mV; code 45
  leaves 47 units and +2.40 mV, so 44 is kept. I = 103.208e-6 x 0.20418^2 / 2 = 2.151 uA, 6.45 uA
  in all. The steps beside code 44 are 4.17 and 4.34 mV.
- Largest step, codes 62 to 63 (30 and 29 units): Vref 0.32669 and 0.33796 V above VTHN, a
  step of 11.27 mV.

tests/analysis.test holds the script's figures at tt_27 to these within 1 %.

## Table 1 of the paper

tests/fixtures/liu_baker_table1.csv is Table 1 (section V) as extracted by
tools/extract_table1.tcl. Its rows fall by about 40 mV per kOhm; the last row (22.015 kOhm,
1.7503 V) breaks monotonicity, and tests/table1.test asserts that exactly that row is flagged.
benches/review/bmr_table1_compare.tcl reads the schematic's own Vref(R) at tt_27 (every code
stepped at 1.8 V, R as the ladder's units times the unit of kit_params.txt) with the same procs:

| table | rows | R (kOhm) | Vref (V) | breaks | slope over the monotone rows (mV/kOhm) |
|---|---|---|---|---|---|
| Table 1 | 11 | 20.532 to 22.015 | 1.8503 to 1.7503 | the last row | -40.54 |
| schematic, tt_27, every code | 64 | 74.137 to 23.369 | 0.6741 to 0.8630 | none | -3.37 |
| schematic, tt_27, codes 34 to 50 | 17 | 46.739 to 33.845 | 0.7263 to 0.7804 | none | -4.14 |

By equation (5) at K = 4, dVref/dR = -(Vref - VTHN) / R (with M2's body effect too): the
paper's 1.8 V reference on a 0.8 V threshold over about 21 kOhm gives about -48 mV/kOhm, near
its table; this design's 0.21 V of overdrive over 38.3 kOhm at tt_27 gives -5.4 mV/kOhm, where
the schematic reads -4.1 about the trimmed code: the equations overstate the slope, as they do
the steps. The schematic's Vref rises with every code: no row breaks monotonicity.

## Tables

<!-- generated by analysis/bmr.tcl: begin -->

Made by `make analysis` (tclsh analysis/bmr.tcl) from design/bmr/sizes.tcl and analysis/kit_params.txt (made by `make kit_params`: tclsh analysis/kit_params.tcl, one ngspice run a corner). Predictions by equations (4) to (11), never pass marks.

Sizes: K = 4; M1 nfet_01v8 W = 1 um, L = 4 um, 2 fingers; R unit res_xhigh_po W = 2.85 um, L = 1.06 um (0.372 squares of body as the model takes it); 29 fixed units and a 6-bit ladder whose LSB segment is 1 unit, codes 0 to 63.

Loop gain by equation (11): 0.667.

### Untrimmed (middle code 32) and the kit's figures

| corner | VTHN (V) | beta1 (uA/V^2) | eta | R unit (Ohm) | dVTHN/dT (mV/K) | beta1 slope (%/K) | R unit slope (ppm/K) | R mid (kOhm) | I mid (uA) | Vref mid (mV) | R zero-TC (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 0.5946 | 134.61 | 0.2293 | 803.5 | -0.797 | -0.408 | 140 | 48.21 | 1.058 | 719.9 | 29.86 |
| tt_27 | 0.5439 | 103.21 | 0.2268 | 805.8 | -0.716 | -0.377 | -54 | 48.35 | 1.377 | 707.2 | 42.12 |
| tt_125 | 0.4794 | 76.59 | 0.2221 | 790.4 | -0.599 | -0.202 | -343 | 47.43 | 1.943 | 704.7 | 42.14 |
| ss_rh_m40 | 0.6129 | 127.93 | 0.2297 | 921.9 | -0.805 | -0.415 | 138 | 55.31 | 0.845 | 727.9 | 31.70 |
| ss_rh_27 | 0.5618 | 97.63 | 0.2274 | 924.5 | -0.721 | -0.383 | -53 | 55.47 | 1.105 | 712.3 | 44.93 |
| ss_rh_125 | 0.4972 | 72.27 | 0.2229 | 907.1 | -0.598 | -0.199 | -336 | 54.43 | 1.562 | 705.1 | 44.02 |
| ss_rl_m40 | 0.6129 | 127.93 | 0.2297 | 685.2 | -0.805 | -0.415 | 144 | 41.11 | 1.529 | 767.6 | 31.65 |
| ss_rl_27 | 0.5618 | 97.63 | 0.2274 | 687.2 | -0.721 | -0.383 | -55 | 41.23 | 2.000 | 764.2 | 44.96 |
| ss_rl_125 | 0.4972 | 72.27 | 0.2229 | 673.7 | -0.598 | -0.199 | -352 | 40.42 | 2.831 | 777.1 | 44.32 |
| ff_rh_m40 | 0.5762 | 141.21 | 0.2290 | 921.9 | -0.790 | -0.401 | 138 | 55.31 | 0.766 | 680.3 | 28.24 |
| ff_rh_27 | 0.5258 | 108.73 | 0.2263 | 924.5 | -0.713 | -0.371 | -53 | 55.47 | 0.994 | 661.0 | 39.59 |
| ff_rh_125 | 0.4615 | 80.86 | 0.2214 | 907.1 | -0.600 | -0.205 | -336 | 54.43 | 1.399 | 647.5 | 40.19 |
| ff_rl_m40 | 0.5762 | 141.21 | 0.2290 | 685.2 | -0.790 | -0.401 | 144 | 41.11 | 1.387 | 716.3 | 28.19 |
| ff_rl_27 | 0.5258 | 108.73 | 0.2263 | 687.2 | -0.713 | -0.371 | -55 | 41.23 | 1.799 | 707.7 | 39.61 |
| ff_rl_125 | 0.4615 | 80.86 | 0.2214 | 673.7 | -0.600 | -0.205 | -352 | 40.42 | 2.537 | 712.0 | 40.46 |

### Trimmed to vtarget (the code closest to it)

| corner | R for vtarget, paper / with eta (kOhm) | units | code | Vref error (mV) | I (uA) | I total (uA) | LSB there (mV) | largest step (mV), at codes | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 47.79 / 38.88 | 48.4 | 44 | +1.24 | 1.652 | 4.96 | 3.33 | 8.64, 62-63 | -240 |
| tt_27 | 47.01 / 38.32 | 47.5 | 44 | -1.95 | 2.151 | 6.45 | 4.34 | 11.27, 62-63 | 85 |
| tt_125 | 48.26 / 39.49 | 50.0 | 42 | -0.23 | 2.798 | 8.40 | 5.52 | 15.54, 62-63 | 53 |
| ss_rh_m40 | 57.03 / 46.38 | 50.3 | 42 | +0.84 | 1.217 | 3.65 | 2.81 | 7.93, 62-63 | -335 |
| ss_rh_27 | 54.44 / 44.35 | 48.0 | 44 | -0.10 | 1.726 | 5.18 | 4.00 | 10.38, 62-63 | 12 |
| ss_rh_125 | 54.74 / 44.76 | 49.3 | 43 | +1.78 | 2.341 | 7.02 | 5.30 | 14.34, 62-63 | -8 |
| ss_rl_m40 | 57.03 / 46.38 | 67.7 | 24 | -0.63 | 1.191 | 3.57 | 2.04 | 10.66, 62-63 | -344 |
| ss_rl_27 | 54.44 / 44.35 | 64.5 | 27 | -1.33 | 1.704 | 5.11 | 2.92 | 13.96, 62-63 | 6 |
| ss_rl_125 | 54.74 / 44.76 | 66.4 | 26 | +1.69 | 2.340 | 7.02 | 3.91 | 19.30, 62-63 | -3 |
| ff_rh_m40 | 40.73 / 33.14 | 36.0 | 56 | -0.23 | 2.128 | 6.39 | 4.96 | 7.18, 62-63 | -157 |
| ff_rh_27 | 41.02 / 33.45 | 36.2 | 56 | +1.15 | 2.761 | 8.28 | 6.44 | 9.32, 62-63 | 180 |
| ff_rh_125 | 42.86 / 35.09 | 38.7 | 53 | -2.33 | 3.312 | 9.94 | 7.53 | 12.83, 62-63 | 109 |
| ff_rl_m40 | 40.73 / 33.14 | 48.4 | 44 | +1.35 | 2.167 | 6.50 | 3.73 | 9.67, 62-63 | -150 |
| ff_rl_27 | 41.02 / 33.45 | 48.7 | 43 | -1.47 | 2.697 | 8.09 | 4.64 | 12.54, 62-63 | 168 |
| ff_rl_125 | 42.86 / 35.09 | 52.1 | 40 | +0.50 | 3.377 | 10.13 | 5.67 | 17.28, 62-63 | 124 |

Summary:

- vtarget inside the ladder's range at 15 of 15 corners; trimmed codes 24 to 56 of 0 to 63.
- most total current: 10.13 uA at ff_rl_125.
- least total current: 3.57 uA at ss_rl_m40.
- largest step over every code: 19.30 mV at ss_rl_125.
- largest LSB at the trimmed code: 7.53 mV at ff_rh_125.
- most positive TC: 180 ppm/C at ff_rh_27.
- most negative TC: -344 ppm/C at ss_rl_m40.

<!-- generated by analysis/bmr.tcl: end -->
