* mirror: ratio error of every mirror instance of the sweep, every drain at V(IN)
.include $ROOT/benches/prims/mirror_bias.inc
Vdd vdd 0 {vdd}

* mirror_n_1to4_w0p42_l0p15_f2
Xn1 n1i n1o 0 0 mirror_n_1to4_w0p42_l0p15_f2
Vn1i vdd n1x 0
In1 n1x n1i {iin_mirror_n_1to4_w0p42_l0p15_f2}
En1 n1h 0 n1i 0 1
Vn1o n1h n1o 0
* mirror_n_1to1_w1_l0p5_f4
Xn2 n2i n2o 0 0 mirror_n_1to1_w1_l0p5_f4
Vn2i vdd n2x 0
In2 n2x n2i {iin_mirror_n_1to1_w1_l0p5_f4}
En2 n2h 0 n2i 0 1
Vn2o n2h n2o 0
* mirror_n_1to2_w2_l1_f4
Xn3 n3i n3o 0 0 mirror_n_1to2_w2_l1_f4
Vn3i vdd n3x 0
In3 n3x n3i {iin_mirror_n_1to2_w2_l1_f4}
En3 n3h 0 n3i 0 1
Vn3o n3h n3o 0
* mirror_n_1to1_w2_l0p5_f16
Xn4 n4i n4o 0 0 mirror_n_1to1_w2_l0p5_f16
Vn4i vdd n4x 0
In4 n4x n4i {iin_mirror_n_1to1_w2_l0p5_f16}
En4 n4h 0 n4i 0 1
Vn4o n4h n4o 0
* mirror_n_1to2_w8_l4_f2
Xn5 n5i n5o 0 0 mirror_n_1to2_w8_l4_f2
Vn5i vdd n5x 0
In5 n5x n5i {iin_mirror_n_1to2_w8_l4_f2}
En5 n5h 0 n5i 0 1
Vn5o n5h n5o 0
* mirror_p_1to2_w0p42_l0p15_f2
Xp1 p1i p1o vdd vdd mirror_p_1to2_w0p42_l0p15_f2
Vp1i p1i p1x 0
Ip1 p1x 0 {iin_mirror_p_1to2_w0p42_l0p15_f2}
Ep1 p1h 0 p1i 0 1
Vp1o p1o p1h 0
* mirror_p_1to4_w4_l2_f2
Xp2 p2i p2o vdd vdd mirror_p_1to4_w4_l2_f2
Vp2i p2i p2x 0
Ip2 p2x 0 {iin_mirror_p_1to4_w4_l2_f2}
Ep2 p2h 0 p2i 0 1
Vp2o p2o p2h 0
* mirror_p_1to1_w8_l4_f4
Xp3 p3i p3o vdd vdd mirror_p_1to1_w8_l4_f4
Vp3i p3i p3x 0
Ip3 p3x 0 {iin_mirror_p_1to1_w8_l4_f4}
Ep3 p3h 0 p3i 0 1
Vp3o p3o p3h 0
* mirror_p_1to1_w1_l0p5_f8
Xp4 p4i p4o vdd vdd mirror_p_1to1_w1_l0p5_f8
Vp4i p4i p4x 0
Ip4 p4x 0 {iin_mirror_p_1to1_w1_l0p5_f8}
Ep4 p4h 0 p4i 0 1
Vp4o p4o p4h 0
* mirror_n_casc_1to1_w2_l0p5_f4
Xc1 c1i c1o c1g 0 0 mirror_n_casc_1to1_w2_l0p5_f4
Vc1g c1g 0 {vc_mirror_n_casc_1to1_w2_l0p5_f4}
Vc1i vdd c1x 0
Ic1 c1x c1i {iin_mirror_n_casc_1to1_w2_l0p5_f4}
Ec1 c1h 0 c1i 0 1
Vc1o c1h c1o 0
* mirror_p_casc_1to1_w2_l1_f4
Xc2 c2i c2o c2g vdd vdd mirror_p_casc_1to1_w2_l1_f4
Vc2g c2g 0 {vc_mirror_p_casc_1to1_w2_l1_f4}
Vc2i c2i c2x 0
Ic2 c2x 0 {iin_mirror_p_casc_1to1_w2_l1_f4}
Ec2 c2h 0 c2i 0 1
Vc2o c2o c2h 0
* mirror_n_split_1to4_w1_l4_f2
Xs1 s1i s1o 0 0 0 mirror_n_split_1to4_w1_l4_f2
Vs1i vdd s1x 0
Is1 s1x s1i {iin_mirror_n_split_1to4_w1_l4_f2}
Es1 s1h 0 s1i 0 1
Vs1o s1h s1o 0

* mirror_n_1to1to1_w2_l1_f4
Xn6 n6i n6o1 n6o2 0 0 mirror_n_1to1to1_w2_l1_f4
Vn6i vdd n6x 0
In6 n6x n6i {iin_mirror_n_1to1to1_w2_l1_f4}
En6 n6h 0 n6i 0 1
Vn6o1 n6h n6o1 0
Vn6o2 n6h n6o2 0
* mirror_p_1to2to4_w1_l1_f2
Xp5 p5i p5o1 p5o2 vdd vdd mirror_p_1to2to4_w1_l1_f2
Vp5i p5i p5x 0
Ip5 p5x 0 {iin_mirror_p_1to2to4_w1_l1_f2}
Ep5 p5h 0 p5i 0 1
Vp5o1 p5o1 p5h 0
Vp5o2 p5o2 p5h 0
* mirror_p_split_1to1to1_w2_l0p5_f4
Xs2 s2i s2o1 s2o2 vdd vdd vdd vdd mirror_p_split_1to1to1_w2_l0p5_f4
Vs2i s2i s2x 0
Is2 s2x 0 {iin_mirror_p_split_1to1to1_w2_l0p5_f4}
Es2 s2h 0 s2i 0 1
Vs2o1 s2o1 s2h 0
Vs2o2 s2o2 s2h 0
* mirror_p_casc_1to2to4_w2_l1_f2
Xc6 c6i c6o1 c6o2 c6g vdd vdd mirror_p_casc_1to2to4_w2_l1_f2
Vc6g c6g 0 {vc_mirror_p_casc_1to2to4_w2_l1_f2}
Vc6i c6i c6x 0
Ic6 c6x 0 {iin_mirror_p_casc_1to2to4_w2_l1_f2}
Ec6 c6h 0 c6i 0 1
Vc6o1 c6o1 c6h 0
Vc6o2 c6o2 c6h 0
* mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5
Xc3 c3i c3o1 c3o2 c3g 0 0 mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5
Vc3g c3g 0 {vc_mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5}
Vc3i vdd c3x 0
Ic3 c3x c3i {iin_mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5}
Ec3 c3h 0 c3i 0 1
Vc3o1 c3h c3o1 0
Vc3o2 c3h c3o2 0
* mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5
Xc4 c4i c4o1 c4o2 c4g vdd vdd mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5
Vc4g c4g 0 {vc_mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5}
Vc4i c4i c4x 0
Ic4 c4x 0 {iin_mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5}
Ec4 c4h 0 c4i 0 1
Vc4o1 c4o1 c4h 0
Vc4o2 c4o2 c4h 0
* mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8
Xc5 c5i c5o c5g 0 0 0 mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8
Vc5g c5g 0 {vc_mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8}
Vc5i vdd c5x 0
Ic5 c5x c5i {iin_mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8}
Ec5 c5h 0 c5i 0 1
Vc5o c5h c5o 0

* Largest error over each instance's outputs
.control
op
let err = abs(i(Vn1o) / (4 * i(Vn1i)) - 1) * 100
echo instance mirror_n_1to4_w0p42_l0p15_f2
echo ratio_err_pct = $&err
let err = abs(i(Vn2o) / (1 * i(Vn2i)) - 1) * 100
echo instance mirror_n_1to1_w1_l0p5_f4
echo ratio_err_pct = $&err
let err = abs(i(Vn3o) / (2 * i(Vn3i)) - 1) * 100
echo instance mirror_n_1to2_w2_l1_f4
echo ratio_err_pct = $&err
let err = abs(i(Vn4o) / (1 * i(Vn4i)) - 1) * 100
echo instance mirror_n_1to1_w2_l0p5_f16
echo ratio_err_pct = $&err
let err = abs(i(Vn5o) / (2 * i(Vn5i)) - 1) * 100
echo instance mirror_n_1to2_w8_l4_f2
echo ratio_err_pct = $&err
let err = abs(i(Vp1o) / (2 * i(Vp1i)) - 1) * 100
echo instance mirror_p_1to2_w0p42_l0p15_f2
echo ratio_err_pct = $&err
let err = abs(i(Vp2o) / (4 * i(Vp2i)) - 1) * 100
echo instance mirror_p_1to4_w4_l2_f2
echo ratio_err_pct = $&err
let err = abs(i(Vp3o) / (1 * i(Vp3i)) - 1) * 100
echo instance mirror_p_1to1_w8_l4_f4
echo ratio_err_pct = $&err
let err = abs(i(Vp4o) / (1 * i(Vp4i)) - 1) * 100
echo instance mirror_p_1to1_w1_l0p5_f8
echo ratio_err_pct = $&err
let err = abs(i(Vc1o) / (1 * i(Vc1i)) - 1) * 100
echo instance mirror_n_casc_1to1_w2_l0p5_f4
echo ratio_err_pct = $&err
let err = abs(i(Vc2o) / (1 * i(Vc2i)) - 1) * 100
echo instance mirror_p_casc_1to1_w2_l1_f4
echo ratio_err_pct = $&err
let err = abs(i(Vs1o) / (4 * i(Vs1i)) - 1) * 100
echo instance mirror_n_split_1to4_w1_l4_f2
echo ratio_err_pct = $&err
let err = abs(i(Vn6o1) / (1 * i(Vn6i)) - 1) * 100
let other = abs(i(Vn6o2) / (1 * i(Vn6i)) - 1) * 100
if other > err
  let err = other
end
echo instance mirror_n_1to1to1_w2_l1_f4
echo ratio_err_pct = $&err
let err = abs(i(Vp5o1) / (2 * i(Vp5i)) - 1) * 100
let other = abs(i(Vp5o2) / (4 * i(Vp5i)) - 1) * 100
if other > err
  let err = other
end
echo instance mirror_p_1to2to4_w1_l1_f2
echo ratio_err_pct = $&err
let err = abs(i(Vs2o1) / (1 * i(Vs2i)) - 1) * 100
let other = abs(i(Vs2o2) / (1 * i(Vs2i)) - 1) * 100
if other > err
  let err = other
end
echo instance mirror_p_split_1to1to1_w2_l0p5_f4
echo ratio_err_pct = $&err
let err = abs(i(Vc6o1) / (2 * i(Vc6i)) - 1) * 100
let other = abs(i(Vc6o2) / (4 * i(Vc6i)) - 1) * 100
if other > err
  let err = other
end
echo instance mirror_p_casc_1to2to4_w2_l1_f2
echo ratio_err_pct = $&err
let err = abs(i(Vc3o1) / (2 * i(Vc3i)) - 1) * 100
let other = abs(i(Vc3o2) / (4 * i(Vc3i)) - 1) * 100
if other > err
  let err = other
end
echo instance mirror_n_casc_1to2to4_w1_l1_f2_casc_w2_l0p5
echo ratio_err_pct = $&err
let err = abs(i(Vc4o1) / (1 * i(Vc4i)) - 1) * 100
let other = abs(i(Vc4o2) / (1 * i(Vc4i)) - 1) * 100
if other > err
  let err = other
end
echo instance mirror_p_casc_1to1to1_w4_l1_f4_casc_w8_l0p5
echo ratio_err_pct = $&err
let err = abs(i(Vc5o) / (4 * i(Vc5i)) - 1) * 100
echo instance mirror_n_casc_split_1to4_w1_l4_f2_casc_1to1_w4_l1_f8
echo ratio_err_pct = $&err
.endc
.end
