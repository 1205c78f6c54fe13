* mirror_mc: mismatch of the reference's NMOS core, M1 and M2 = 4 x M1 under M1C and M2C
.include $ROOT/benches/prims/mirror_bias.inc
Vdd vdd 0 {vdd}
Xc5 c5i c5o c5g 0 0 0 mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8
Vc5g c5g 0 {vc_mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8}
Vc5i vdd c5x 0
Ic5 c5x c5i {iin_mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8}
Ec5 c5h 0 c5i 0 1
Vc5o c5h c5o 0

.control
op
let dev = (i(Vc5o) / (4 * i(Vc5i)) - 1) * 100
echo ratio_dev_pct = $&dev
.endc
.end
