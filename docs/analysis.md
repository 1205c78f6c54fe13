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
- **R unit**: one res_xhigh_po unit as the layout draws it (W 2.85 um, L 0.50 um as Magic
  extracts it: body plus 0.16 um) at 2.5 uA, body and substrate on VSS. The kit's `.lib` sections
  ss and ff carry nominal resistors, so each corner loads the kit as signoff does, with the
  resistor corner's own files (design review R16): the unit reads 405 Ohm at tt_27, 464 at
  ss_rh_27 and 346 at ss_rl_27 (tests/analysis.test holds ss_rh_27 apart from tt_27).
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
   needed at ff_rh_m40 (71.9 units with eta), the most at ss_rl_m40 (134.6 units);
2. every step over every code at most 10 mV: the step at the least R goes as 1/R^2, and is
   largest where beta1 is small and the unit low (ss_rl_125);
3. an LSB of a few mV at the trimmed code of the steepest corner (ff_rh_125).

Since the least R is pinned by (1), the largest step in (2) grows with u, and its ratio to the
LSB of (3) is about 2.2, set by the spread of the needed R over the corners. An LSB of 5 to 6
mV at the steepest corner (R11's figure) would put the step at the least R near 12 mV; so the
ladder takes the smaller unit: u = 405 Ohm at tt_27 (res_xhigh_po W 2.85 um, L 0.50 um, the
shortest unit that lib/resarray.tcl draws), 64 fixed units (11 % below the least R needed) and 7
binary bits of 1, 2, ..., 64 units: codes 0 to 127, 191 units at code 0. The predicted largest
step is 8.2 mV, with 1.8 mV of margin for what the hand analysis leaves out; the LSB at the
steepest corner is 3.7 mV, finer than R11 asks, which only helps the 3-sigma row. The trimmed
codes run from 56 to 119: the codes below 56 (the most R) are margin that no corner uses. The
layout may draw the 64 fixed units as fewer, longer units of the same total.

Left out here, and measured by the schematic's benches: each closed switch's Ron (planned as
Ron_k = 2^k Ron_0, each switch's Ron in proportion to its segment, so that the LSB becomes
u - Ron_0 at every code, design review R10), the PMOS mirror's and M2's output conductance, and
the square law's error away from its two fit points.

## Current budget (design review R9)

The supply current is (3 + 0.5) I: M1's and M2's branches, the IBIAS copy, and the cascode
bias branch at half a branch; the start-up draws no static current. The table below gives it
trimmed at every corner: from 4.2 uA (ss -40 C, above the 1 uA floor) to 11.9 uA (ff_rl_125),
inside the specification's 20 uA.

## Worked example at tt_27

From analysis/kit_params.txt at tt_27: VTHN = 0.54387 V, beta1 = 103.208 uA/V^2, eta = 0.2268,
u = 404.99 Ohm; K = 4, so c = 1.

- Middle code 64 (bit 6 high, its segment of 64 units shorted): 64 + 63 = 127 units, R =
  51.434 kOhm, Reff = 1.2268 x 51.434 = 63.099 kOhm. Equation (4): I = 1 / (2 x 63099^2 x
  103.208e-6) = 1.217 uA. Equation (5): Vref = 0.54387 + 1 / (63099 x 103.208e-6) = 0.54387 +
  0.15356 = 0.6974 V.
- Trim to 0.75 V: Reff = 1 / (103.208e-6 x 0.20613) = 47.005 kOhm, R = 47.005 / 1.2268 =
  38.315 kOhm = 94.61 units (the paper's equation without eta: 47.0 kOhm). Code 96 leaves 95
  units: Reff = 47.200 kOhm, Vref = 0.54387 + 0.20528 = 0.74915 V, an error of -0.85 mV; code
  97 leaves 94 units and +1.33 mV, so 96 is kept. I = 103.208e-6 x 0.20528^2 / 2 = 2.175 uA,
  7.61 uA in all. The steps beside code 96 are 2.14 and 2.18 mV.
- Largest step, codes 126 to 127 (65 and 64 units): Vref 0.30002 and 0.30471 V above VTHN, a
  step of 4.69 mV.

tests/analysis.test holds the script's figures at tt_27 to these within 1 %.

## Table 1 of the paper

tests/fixtures/liu_baker_table1.csv is Table 1 (section V) as extracted by
tools/extract_table1.tcl. Its rows fall by about 40 mV per kOhm; the last row (22.015 kOhm,
1.7503 V) breaks monotonicity, and tests/table1.test asserts that exactly that row is flagged.
The comparison with the design's simulated Vref(R) comes with the schematic.

## Tables

<!-- generated by analysis/bmr.tcl: begin -->

Made by `make analysis` (tclsh analysis/bmr.tcl) from design/bmr/sizes.tcl and analysis/kit_params.txt (made by `make kit_params`: tclsh analysis/kit_params.tcl, one ngspice run a corner). Predictions by equations (4) to (11), never pass marks.

Sizes: K = 4; M1 nfet_01v8 W = 1 um, L = 4 um, 2 fingers; R unit res_xhigh_po W = 2.85 um, L = 0.5 um (0.175 squares of body as the model takes it); 64 fixed units and a 7-bit ladder whose LSB segment is 1 unit, codes 0 to 127.

Loop gain by equation (11): 0.667.

### Untrimmed (middle code 64) and the kit's figures

| corner | VTHN (V) | beta1 (uA/V^2) | eta | R unit (Ohm) | dVTHN/dT (mV/K) | beta1 slope (%/K) | R unit slope (ppm/K) | R mid (kOhm) | I mid (uA) | Vref mid (mV) | R zero-TC (kOhm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 0.5946 | 134.61 | 0.2293 | 402.6 | -0.797 | -0.408 | 281 | 51.14 | 0.940 | 712.7 | 28.79 |
| tt_27 | 0.5439 | 103.21 | 0.2268 | 405.0 | -0.716 | -0.377 | -106 | 51.43 | 1.217 | 697.4 | 42.70 |
| tt_125 | 0.4794 | 76.59 | 0.2221 | 389.6 | -0.599 | -0.202 | -697 | 49.48 | 1.786 | 695.4 | 48.45 |
| ss_rh_m40 | 0.6129 | 127.93 | 0.2297 | 460.9 | -0.805 | -0.415 | 276 | 58.53 | 0.754 | 721.5 | 30.61 |
| ss_rh_27 | 0.5618 | 97.63 | 0.2274 | 463.5 | -0.721 | -0.383 | -105 | 58.86 | 0.981 | 703.6 | 45.54 |
| ss_rh_125 | 0.4972 | 72.27 | 0.2229 | 446.2 | -0.598 | -0.199 | -684 | 56.66 | 1.441 | 696.9 | 50.61 |
| ss_rl_m40 | 0.6129 | 127.93 | 0.2297 | 344.4 | -0.805 | -0.415 | 286 | 43.74 | 1.351 | 758.3 | 30.52 |
| ss_rl_27 | 0.5618 | 97.63 | 0.2274 | 346.5 | -0.721 | -0.383 | -109 | 44.00 | 1.756 | 751.5 | 45.59 |
| ss_rl_125 | 0.4972 | 72.27 | 0.2229 | 333.0 | -0.598 | -0.199 | -713 | 42.29 | 2.587 | 764.8 | 51.14 |
| ff_rh_m40 | 0.5762 | 141.21 | 0.2290 | 460.9 | -0.790 | -0.401 | 276 | 58.53 | 0.684 | 674.6 | 27.23 |
| ff_rh_27 | 0.5258 | 108.73 | 0.2263 | 463.5 | -0.713 | -0.371 | -105 | 58.86 | 0.883 | 653.2 | 40.14 |
| ff_rh_125 | 0.4615 | 80.86 | 0.2214 | 446.2 | -0.600 | -0.205 | -684 | 56.66 | 1.291 | 640.2 | 46.07 |
| ff_rl_m40 | 0.5762 | 141.21 | 0.2290 | 344.4 | -0.790 | -0.401 | 286 | 43.74 | 1.225 | 707.9 | 27.15 |
| ff_rl_27 | 0.5258 | 108.73 | 0.2263 | 346.5 | -0.713 | -0.371 | -109 | 44.00 | 1.579 | 696.2 | 40.18 |
| ff_rl_125 | 0.4615 | 80.86 | 0.2214 | 333.0 | -0.600 | -0.205 | -713 | 42.29 | 2.318 | 700.9 | 46.55 |

### Trimmed to vtarget (the code closest to it)

| corner | R for vtarget, paper / with eta (kOhm) | units | code | Vref error (mV) | I (uA) | I total (uA) | LSB there (mV) | largest step (mV), at codes | TC (ppm/C) |
|---|---|---|---|---|---|---|---|---|---|
| tt_m40 | 47.79 / 38.88 | 96.5 | 94 | -0.72 | 1.611 | 5.64 | 1.61 | 3.61, 126-127 | -279 |
| tt_27 | 47.01 / 38.32 | 94.6 | 96 | -0.85 | 2.175 | 7.61 | 2.18 | 4.69, 126-127 | 105 |
| tt_125 | 48.26 / 39.49 | 101.4 | 90 | +0.97 | 2.823 | 9.88 | 2.72 | 6.59, 126-127 | 185 |
| ss_rh_m40 | 57.03 / 46.38 | 100.6 | 90 | -0.51 | 1.193 | 4.18 | 1.37 | 3.32, 126-127 | -367 |
| ss_rh_27 | 54.44 / 44.35 | 95.7 | 95 | -0.61 | 1.717 | 6.01 | 1.97 | 4.33, 126-127 | 22 |
| ss_rh_125 | 54.74 / 44.76 | 100.3 | 91 | +0.83 | 2.324 | 8.13 | 2.56 | 6.10, 126-127 | 107 |
| ss_rl_m40 | 57.03 / 46.38 | 134.6 | 56 | -0.36 | 1.195 | 4.18 | 1.02 | 4.44, 126-127 | -369 |
| ss_rl_27 | 54.44 / 44.35 | 128.0 | 63 | +0.02 | 1.729 | 6.05 | 1.48 | 5.79, 126-127 | 27 |
| ss_rl_125 | 54.74 / 44.76 | 134.4 | 57 | +0.81 | 2.323 | 8.13 | 1.91 | 8.17, 126-127 | 116 |
| ff_rh_m40 | 40.73 / 33.14 | 71.9 | 119 | -0.20 | 2.129 | 7.45 | 2.45 | 3.01, 126-127 | -189 |
| ff_rh_27 | 41.02 / 33.45 | 72.2 | 119 | +0.54 | 2.746 | 9.61 | 3.17 | 3.89, 126-127 | 193 |
| ff_rh_125 | 42.86 / 35.09 | 78.7 | 112 | -1.25 | 3.337 | 11.68 | 3.68 | 5.46, 126-127 | 246 |
| ff_rl_m40 | 40.73 / 33.14 | 96.2 | 95 | +0.41 | 2.144 | 7.50 | 1.83 | 4.02, 126-127 | -188 |
| ff_rl_27 | 41.02 / 33.45 | 96.6 | 94 | -1.04 | 2.707 | 9.48 | 2.32 | 5.20, 126-127 | 186 |
| ff_rl_125 | 42.86 / 35.09 | 105.4 | 86 | +1.07 | 3.391 | 11.87 | 2.78 | 7.31, 126-127 | 265 |

Summary:

- vtarget inside the ladder's range at 15 of 15 corners; trimmed codes 56 to 119 of 0 to 127.
- most total current: 11.87 uA at ff_rl_125.
- least total current: 4.18 uA at ss_rh_m40.
- largest step over every code: 8.17 mV at ss_rl_125.
- largest LSB at the trimmed code: 3.68 mV at ff_rh_125.
- most positive TC: 265 ppm/C at ff_rl_125.
- most negative TC: -369 ppm/C at ss_rl_m40.

<!-- generated by analysis/bmr.tcl: end -->
