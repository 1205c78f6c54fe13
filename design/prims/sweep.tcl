# Every instance of the primitive size sweep: KIND NAME -option value ...

# Mirrors, NMOS, from the smallest legal finger to W = 8 um, L = 4 um. -fingers counts the
# input device A, and each output has its ratio's share of them.
mirror mirror_n_1to4_w0p42_l0p15_f2   -type nmos -w 0.42 -l 0.15 -ratio 4 -fingers 2
mirror mirror_n_1to1_w1_l0p5_f4       -type nmos -w 1    -l 0.5  -ratio 1 -fingers 4
mirror mirror_n_1to2_w2_l1_f4         -type nmos -w 2    -l 1    -ratio 2 -fingers 4
mirror mirror_n_1to1_w2_l0p5_f16      -type nmos -w 2    -l 0.5  -ratio 1 -fingers 16
mirror mirror_n_1to2_w8_l4_f2         -type nmos -w 8    -l 4    -ratio 2 -fingers 2

# PMOS, the same span.
mirror mirror_p_1to2_w0p42_l0p15_f2   -type pmos -w 0.42 -l 0.15 -ratio 2 -fingers 2
mirror mirror_p_1to4_w4_l2_f2         -type pmos -w 4    -l 2    -ratio 4 -fingers 2
mirror mirror_p_1to1_w8_l4_f4         -type pmos -w 8    -l 4    -ratio 1 -fingers 4
mirror mirror_p_1to1_w1_l0p5_f8       -type pmos -w 1    -l 0.5  -ratio 1 -fingers 8

# Cascoded (wide-swing: main gates on IN, cascode gates on VC), NMOS and PMOS.
mirror mirror_n_casc_1to1_w2_l0p5_f4  -type nmos -w 2    -l 0.5  -ratio 1 -fingers 4 -cascode 1
mirror mirror_p_casc_1to1_w2_l1_f4    -type pmos -w 2    -l 1    -ratio 1 -fingers 4 -cascode 1

# The reference's M1 and M2: 1:4 NMOS with a source port for each device (M2's source is
# the top of R), the diffusion broken between them.
mirror mirror_n_split_1to4_w1_l4_f2   -type nmos -w 1    -l 4    -ratio 4 -fingers 2 -split 1

# Several outputs, each with its own drain port (OUT1, OUT2 ...), about one centroid.
mirror mirror_n_1to1to1_w2_l1_f4      -type nmos -w 2    -l 1    -ratio {1 1 1} -fingers 4
mirror mirror_p_1to2to4_w1_l1_f2      -type pmos -w 1    -l 1    -ratio {1 2 4} -fingers 2
mirror mirror_p_split_1to1to1_w2_l0p5_f4 -type pmos -w 2  -l 0.5  -ratio {1 1 1} -fingers 4 -split 1
mirror mirror_p_casc_1to2to4_w2_l1_f2 -type pmos -w 2 -l 1 -ratio {1 2 4} -fingers 2 -cascode 1
mirror mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5 -type nmos -w 1 -l 1 -ratio {1 2 4} -fingers 2 -cascode 1 -cascode_w 2 -cascode_l 0.5

# The reference's PMOS mirror (M4 the input, M3 and M6) and NMOS core (M1, M2 and their
# cascodes M1C, M2C), at the sizes of design/bmr/sizes.tcl.
mirror mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5 -type pmos -w 4 -l 1 -ratio {1 1 1} -fingers 4 -cascode 1 -cascode_w 8 -cascode_l 0.5
mirror mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8 -type nmos -w 1 -l 4 -ratio 4 -fingers 2 -split 1 -cascode 1 -cascode_w 4 -cascode_l 1 -cascode_fingers 8 -cascode_ratio {1 1}

# Differential pairs (cross-quad, two rows): -fingers counts each device's fingers, half of
# them in each row. From the smallest legal finger to W = 8 um, L = 2 um, 2 to 16 fingers a
# side, with an odd number of fingers a row (6 a side) among them.
diffpair pair_n_w0p42_l0p15_f2  -type nmos -w 0.42 -l 0.15 -fingers 2
diffpair pair_n_w1_l1_f6        -type nmos -w 1    -l 1    -fingers 6
diffpair pair_n_w8_l2_f16       -type nmos -w 8    -l 2    -fingers 16
diffpair pair_p_w0p42_l0p15_f2  -type pmos -w 0.42 -l 0.15 -fingers 2
diffpair pair_p_w2_l0p5_f4      -type pmos -w 2    -l 0.5  -fingers 4
diffpair pair_p_w8_l2_f12       -type pmos -w 8    -l 2    -fingers 12
# The OTA's input pair (NMOS), and its PMOS twin.
diffpair pair_n_w4_l0p5_f8      -type nmos -w 4    -l 0.5  -fingers 8
diffpair pair_p_w4_l0p5_f8      -type pmos -w 4    -l 0.5  -fingers 8

# Unit-resistor arrays of res_xhigh_po (-l is each unit's length as the model takes it),
# widths 0.35 to 5.73 um, 1 to 132 units. -taps lists the joints brought out as ports, counted
# in units up from LO; -dummy names the net of the two end dummies; -ring 1 puts it inside a
# P-tap guard ring, else a P-tap strip below ties the body.
resarray res_w0p35_l2_u4_taps3         -w 0.35 -l 2  -units 4  -taps {1 2 3}
# The longest single row: 64 narrow units, a tap every eighth.
resarray res_w0p35_l5_u64_taps7_ring   -w 0.35 -l 5  -units 64 -taps {8 16 24 32 40 48 56} -ring 1
resarray res_w0p69_l5_u8_tap1_ring     -w 0.69 -l 5  -units 8  -taps {4} -ring 1 -dummy LO
resarray res_w1p41_l10_u16_ring        -w 1.41 -l 10 -units 16 -ring 1
resarray res_w1p41_l20_u6_taps5        -w 1.41 -l 20 -units 6  -taps {1 2 3 4 5} -dummy VD
resarray res_w2p85_l4_u5               -w 2.85 -l 4  -units 5  -dummy HI
resarray res_w5p73_l3_u4_tap1          -w 5.73 -l 3  -units 4  -taps {2}
# Folded arrays: -rows folds the serpentine into rows of an odd number of units, and
# -chains splits it into chains {UNITS LO_NET HI_NET}, an open joint between each two.
resarray res_w1p41_l4_u14_taps4_rows3  -w 1.41 -l 4  -units 14 -taps {2 5 9 12} -rows 3 -dummy VD
resarray res_w2p85_l3_u12_chains3_rows2 -w 2.85 -l 3 -units 12 -taps {2} -rows 2 -dummy BOTTOM -chains {{5 TOP MID} {3 MID BOTTOM} {4 TOP BOTTOM}}
# The reference's ladder (design/bmr/sizes.tcl): the fixed part, one unit from NS to F and
# four from F to VSS each, then branch k of 2^(6-k) units from NS to B<k>.
resarray res_w0p35_l9p85_u132_ladder_rows3_ring -w 0.35 -l 9.85 -units 132 -rows 3 -ring 1 -chains {{1 NS F} {1 F VSS} {1 F VSS} {1 F VSS} {1 F VSS} {64 NS B0} {32 NS B1} {16 NS B2} {8 NS B3} {4 NS B4} {2 NS B5} {1 NS B6}}
# The reference's RB, and RBN (LO to T1) with the output filter's R (T1 to HI)
resarray res_w0p69_l12p16_u1_ring      -w 0.69 -l 12.16 -units 1 -ring 1
resarray res_w0p69_l12p16_u9_tap1_rows3_ring -w 0.69 -l 12.16 -units 9 -taps {1} -rows 3 -ring 1

# MiM capacitor arrays of cap_mim_m3_1: -rows x -cols units of -w x -l um inside a ring of
# dummies; -ratio splits them into groups A, B, C about one centroid.
mimarray mim_w2_l2_r2c2                -w 2  -l 2  -rows 2 -cols 2
mimarray mim_w5_l5_r3c3                -w 5  -l 5  -rows 3 -cols 3
mimarray mim_w3_l3_r2c2_1to1           -w 3  -l 3  -rows 2 -cols 2 -ratio {1 1}
mimarray mim_w4_l8_r2c4_1to1           -w 4  -l 8  -rows 2 -cols 4 -ratio {1 1}
mimarray mim_w7_l7_r2c5_1to4           -w 7  -l 7  -rows 2 -cols 5 -ratio {1 4}
mimarray mim_w5_l5_r2c3_1to1to1        -w 5  -l 5  -rows 2 -cols 3 -ratio {1 1 1}
# The OTA's switched-capacitor CMFB: two sampling groups and their double.
mimarray mim_w6_l6_r4c4_1to1to2        -w 6  -l 6  -rows 4 -cols 4 -ratio {1 1 2}
# The reference's 2 pF output filter: ten 10 x 10 um units, one group.
mimarray mim_w10_l10_r2c5_2pf          -w 10 -l 10 -rows 2 -cols 5

# Switch rows: devices side by side, each with a gate of its own, in one guard ring. The plain
# form gives -count equal devices with nets D0.. G0.. S or those named; -devices lists each.
switchrow switch_n_w0p42_l0p15_f1_c1  -type nmos -w 0.42 -l 0.15 -fingers 1 -count 1
switchrow switch_n_w8_l2_f6_c2        -type nmos -w 8    -l 2    -fingers 6 -count 2
switchrow switch_p_w0p42_l0p15_f1_c2  -type pmos -w 0.42 -l 0.15 -fingers 1 -count 2
switchrow switch_p_w2_l0p5_f4_c3      -type pmos -w 2    -l 0.5  -fingers 4 -count 3
# The reference's ladder switches, one a branch of the conductance ladder, and its start-up
switchrow switch_n_w5_l0p15_f2_c7_ladder -type nmos -w 5 -l 0.15 -fingers 2 -count 7 -drains {B0 B1 B2 B3 B4 B5 B6} -gates {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6} -source VSS
switchrow switch_n_startup -type nmos -devices {{name MSI w 0.42 l 1 fingers 1 drain VDD gate X source VG} {name MSS w 1 l 4 fingers 1 drain X gate VG source VSS}}
# Unequal devices on two sources, with 3, 1 and 2 fingers
switchrow switch_p_mixed -type pmos -devices {{name A w 1 l 0.5 fingers 3 drain OA gate GA source VDD} {name B w 4 l 1 fingers 1 drain OB gate GB source VDD} {name C w 2 l 0.15 fingers 2 drain OC gate GC source VB}}

# The reference's ladder test cell: the ladder array and its switch row below as sub-cells,
# wired as the reference wires them, both rings on VSS (second review, case 3).
ladder ladder_w0p35_l9p85_bits7 -ports {NS VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6} -body VSS -array {-w 0.35 -l 9.85 -units 132 -rows 3 -ring 1 -chains {{1 NS F} {1 F VSS} {1 F VSS} {1 F VSS} {1 F VSS} {64 NS B0} {32 NS B1} {16 NS B2} {8 NS B3} {4 NS B4} {2 NS B5} {1 NS B6}}} -switches {-type nmos -w 5 -l 0.15 -fingers 2 -count 7 -drains {B0 B1 B2 B3 B4 B5 B6} -gates {TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6} -source VSS}
