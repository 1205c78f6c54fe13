* mirror_mc: mismatch of the mirror that the reference uses (1:4 NMOS, split sources)
*
* The same set-up as mirror.sp for mirror_n_split_1to4_w1_l4_f2: the input current of
* benches/prims/mirror_bias.inc into IN, OUT held at V(IN), both sources on VSS. signoff runs
* it once for each mismatch sample; the row mirror_sigma takes the sigma of
*   ratio_dev_pct = (Iout / (4 x Iin) - 1) x 100   (signed)
* Ports: IN OUT SA SB B.
.include $ROOT/benches/prims/mirror_bias.inc
Vdd vdd 0 {vdd}
Xs1 s1i s1o 0 0 0 mirror_n_split_1to4_w1_l4_f2
Vs1i vdd s1x 0
Is1 s1x s1i {iin_mirror_n_split_1to4_w1_l4_f2}
Es1 s1h 0 s1i 0 1
Vs1o s1h s1o 0

.control
op
let dev = (i(Vs1o) / (4 * i(Vs1i)) - 1) * 100
echo ratio_dev_pct = $&dev
.endc
.end
