# The beta-multiplier reference's sizes: one place for each, read by the hand analysis
# (analysis/), the schematic's test and, later, the layout assembly. Plain `set` lines only:
# readers evaluate this file in a safe interpreter and take every variable it sets.
# Lengths in um. Settled: K, M1 and the resistor unit and its ladder (from the hand analysis,
# docs/analysis.md). Every other value is a first value, to be settled by the schematic's runs.

# M1 (diode) and M2 = K x M1: the devices of the 1:4 split-source mirror of the primitive
# sweep, mirror_n_split_1to4_w1_l4_f2 (M1 two fingers, M2 eight, one line a finger).
set K            4
set m1_w         1.0
set m1_l         4.0
set m1_fingers   2

# The branch current that the budget plans at tt_27 (design review R9), in uA; the kit's
# square-law fit of M1 (analysis/kit_params.tcl) is taken at 0.6 and 1.4 times it, and its
# check at this current.
set ibranch_ua   2.5

# R: units of res_xhigh_po in series, each r_w wide and r_l long as the kit's model takes l
# (Magic extracts the drawn body plus 0.16 um): 405 Ohm at tt_27. r_fixed_units always in the
# path; the trim ladder adds trim_bits binary segments of trim_lsb_units x 2^k units each, every
# segment shorted by an NMOS switch while its TRIMk is high, so that Vref rises with the code.
# Chosen in docs/analysis.md: the fixed part 11 % below the least R that a corner needs, and the
# largest step over every code 8.2 mV by the hand analysis.
set r_w          2.85
set r_l          0.50
set r_fixed_units 64
set trim_bits    7
set trim_lsb_units 1

# The shorting switch of the LSB segment (nfet_01v8); switch k is planned with 2^k times its
# Ron, in proportion to its segment (design review R10). First value.
set sw_w         2.0
set sw_l         0.15

# PMOS mirror M3/M4 and their cascodes (pfet_01v8), one line a finger. First values.
set mp_w         2.0
set mp_l         4.0
set mp_fingers   2
set mpc_w        2.0
set mpc_l        1.0
set mpc_fingers  2

# Cascode bias branch, scaled down from a core branch by this ratio. First value.
set casc_bias_ratio 0.5

# Start-up: the trickle injector (design review R14). First values.
set su_w         0.42
set su_l         8.0

# Output filter: R of res_xhigh_po units and the 2 pF MiM array of the primitive sweep,
# mim_w10_l10_r2c5_2pf (ten 10 x 10 um cap_mim_m3_1 units). First values for the R.
set filt_r_w     0.69
set filt_r_l     20.16
set filt_r_units 10
set filt_c_w     10.0
set filt_c_l     10.0
set filt_c_units 10
