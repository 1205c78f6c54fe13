# The beta-multiplier reference's sizes, one place for each (docs/bmr.md)
# Plain `set` lines only: readers evaluate this file in a safe interpreter. Lengths in um; a
# resistor's L is as the kit's model takes it, the drawn body plus 0.16 um.

# M1 and M2 = K x M1, one line a finger
set K            4
set m1_w         1.0
set m1_l         4.0
set m1_fingers   2

# Branch current that the budget plans at tt_27 (design review R9), in uA
set ibranch_ua   2.5

# NMOS cascodes M1C and M2C, equal so that M1's and M2's drains sit together
set mnc_w        4.0
set mnc_l        1.0
set mnc_fingers  8

# PMOS mirror M3, M4 and the IBIAS copy M6, and their cascodes
# Short mains and wide cascodes leave M2's column room at 1.6 V (design review R19).
set mp_w         4.0
set mp_l         1.0
set mp_fingers   4
set mpc_w        8.0
set mpc_l        0.5
set mpc_fingers  4

# Bias units of res_xhigh_po: RB (pg to pc), RBN (nc to vg) and the output filter's R
set bias_r_w     0.69
set bias_r_l     12.16
set rb_units     1
set rbn_units    1
set filt_r_units 8

# R: a conductance ladder of ladder units. A fixed part, r_fixed_series units in series with
# r_fixed_parallel in parallel, then trim_bits branches from ns to VSS, branch k holding
# 2^(trim_bits - 1 - k) units in series and switched at its VSS end, so that Vref rises with
# the code in nearly equal steps.
set r_w              0.35
set r_l              9.85
set r_fixed_series   1
set r_fixed_parallel 4
set trim_bits        7

# Ladder switch, one a branch
set sw_w         5.0
set sw_l         0.15
set sw_fingers   2

# Start-up: MSI feeds vg while x, carried up by the MiM unit CS, is high; MSS drains x
set su_w         0.42
set su_l         1.0
set su_sense_w   1.0
set su_sense_l   4.0
set su_c_w       10.0
set su_c_l       10.0

# Output filter's capacitor: the 2 pF MiM array of the primitive sweep, mim_w10_l10_r2c5_2pf
set filt_c_w     10.0
set filt_c_l     10.0
set filt_c_units 10
