# The beta-multiplier reference's sizes: one place for each, read by the hand analysis
# (analysis/), the schematic's test and, later, the layout assembly. Plain `set` lines only:
# readers evaluate this file in a safe interpreter and take every variable it sets.
# Lengths in um. Settled: K and M1 (the hand analysis, docs/analysis.md), the resistor unit and
# its ladder (the hand analysis, then the schematic's trim bench, docs/bmr.md). The rest are the
# schematic's first values (design/bmr/bmr.spice, which tests/bmr.test holds to this file).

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
# (Magic extracts the drawn body plus 0.16 um): 806 Ohm at tt_27. r_fixed_units always in the
# path; the trim ladder adds trim_bits binary segments of trim_lsb_units x 2^k units each, every
# segment shorted by an NMOS switch while its TRIMk is high, so that Vref rises with the code.
# The hand analysis first asked for 7 bits of a 405 Ohm unit; the schematic's Vref moves with R
# more slowly than equation (5) says, so a unit of twice that and 6 bits span the corners with
# every step under 10 mV (docs/bmr.md).
set r_w          2.85
set r_l          1.06
set r_fixed_units 29
set trim_bits    6
set trim_lsb_units 1

# The ladder's shorting switch, the same for every segment (nfet_01v8, sw_fingers fingers of
# sw_w x sw_l): 19.6 Ohm closed at tt_27 (benches/review/ladder_switch_ron.sp), small beside
# the 806 Ohm unit (design review R10);
# with four fingers the carry 47 to 48 (four switches open, one closes) stepped 10.3 mV.
set sw_w         5.0
set sw_l         0.15
set sw_fingers   8

# PMOS mirror M3/M4 and the IBIAS copy M6 (pfet_01v8), one line a finger, and their cascodes.
set mp_w         4.0
set mp_l         2.0
set mp_fingers   2
set mpc_w        4.0
set mpc_l        1.0
set mpc_fingers  2

# The cascodes' own bias: M2's current through rb_units long units of res_xhigh_po (below)
# from the main PMOS gates down to the cascode gates; no bias branch.
set rb_units     1

# Start-up: MSI, an nfet from VDD into M1's gate, gated by a node x that a MiM unit (su_c_w x
# su_c_l) carries up with VDD and MSS, an nfet as one finger of M1 with its gate on M1's,
# pulls down once the core conducts (docs/bmr.md, start-up).
set su_w         0.42
set su_l         1.0
set su_sense_w   1.0
set su_sense_l   4.0
set su_c_w       10.0
set su_c_l       10.0

# Output filter: long units of res_xhigh_po and the 2 pF MiM array of the primitive sweep,
# mim_w10_l10_r2c5_2pf (ten 10 x 10 um cap_mim_m3_1 units).
set long_r_w     0.69
set long_r_l     20.16
set filt_r_units 5
set filt_c_w     10.0
set filt_c_l     10.0
set filt_c_units 10
