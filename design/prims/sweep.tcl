# Every instance of the primitive size sweep: KIND NAME -option value ...
# Read by lib/read_sweep.tcl; `make build` draws each in its own Magic process.
# Mirrors: -fingers counts the input device A; the output B has ratio x as many.

# NMOS, from the smallest legal finger to W = 8 um, L = 4 um.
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
