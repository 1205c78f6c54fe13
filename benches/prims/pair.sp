* pair: systematic input offset of every differential pair instance of the sweep, no mismatch
*
* Each pair takes from an ideal tail source the current itail_NAME of
* benches/prims/pair_bias.inc (a 0.15 V overdrive of each side at tt, 27 C), into T for PMOS and
* out of T for NMOS. Its gates sit at vcm_NAME (the tail near 0.25 V from its rail) plus and
* minus half of the one shared differential input vid, V(GA) - V(GB); each drain has its load
* rload_NAME (0.6 V at balance) to the opposite rail, with a 0 V source in series that reads its
* current. The body B is on VSS for NMOS and on VDD for PMOS.
* A dc sweep of vid from -10 mV to +10 mV in 0.5 mV steps; for each instance meas interpolates
* linearly the vid where the two drain currents are equal. Over 0.5 mV the current difference
* of a pair at a 0.15 V overdrive departs from a straight line by a few parts in a million, so
* the interpolation adds well under 1 nV; finer steps only cost time (with signoff's settings
* each point of the extracted pairs at 125 C needs gmin stepping). Prints once for every instance,
* after a line naming it:
*   vos_mv = |vid at I(DA) = I(DB)| x 1000
* A pair whose balance lies outside the sweep fails its meas, and the next line that uses it
* ends in an ngspice error: no number is printed for it.
* Ports: DA DB GA GB T B.
.include $ROOT/benches/prims/pair_bias.inc
Vdd vdd 0 {vdd}
Vid vid 0 0

* pair_n_w0p42_l0p15_f2
Xn1 n1da n1db n1ga n1gb n1t 0 pair_n_w0p42_l0p15_f2
In1 n1t 0 {itail_pair_n_w0p42_l0p15_f2}
Vn1c n1c 0 {vcm_pair_n_w0p42_l0p15_f2}
En1a n1ga n1c vid 0 0.5
En1b n1gb n1c vid 0 -0.5
Vn1a vdd n1xa 0
Rn1a n1xa n1da {rload_pair_n_w0p42_l0p15_f2}
Vn1b vdd n1xb 0
Rn1b n1xb n1db {rload_pair_n_w0p42_l0p15_f2}
* pair_n_w1_l1_f6
Xn2 n2da n2db n2ga n2gb n2t 0 pair_n_w1_l1_f6
In2 n2t 0 {itail_pair_n_w1_l1_f6}
Vn2c n2c 0 {vcm_pair_n_w1_l1_f6}
En2a n2ga n2c vid 0 0.5
En2b n2gb n2c vid 0 -0.5
Vn2a vdd n2xa 0
Rn2a n2xa n2da {rload_pair_n_w1_l1_f6}
Vn2b vdd n2xb 0
Rn2b n2xb n2db {rload_pair_n_w1_l1_f6}
* pair_n_w8_l2_f16
Xn3 n3da n3db n3ga n3gb n3t 0 pair_n_w8_l2_f16
In3 n3t 0 {itail_pair_n_w8_l2_f16}
Vn3c n3c 0 {vcm_pair_n_w8_l2_f16}
En3a n3ga n3c vid 0 0.5
En3b n3gb n3c vid 0 -0.5
Vn3a vdd n3xa 0
Rn3a n3xa n3da {rload_pair_n_w8_l2_f16}
Vn3b vdd n3xb 0
Rn3b n3xb n3db {rload_pair_n_w8_l2_f16}
* pair_p_w0p42_l0p15_f2
Xp1 p1da p1db p1ga p1gb p1t vdd pair_p_w0p42_l0p15_f2
Ip1 vdd p1t {itail_pair_p_w0p42_l0p15_f2}
Vp1c p1c 0 {vcm_pair_p_w0p42_l0p15_f2}
Ep1a p1ga p1c vid 0 0.5
Ep1b p1gb p1c vid 0 -0.5
Vp1a p1da p1xa 0
Rp1a p1xa 0 {rload_pair_p_w0p42_l0p15_f2}
Vp1b p1db p1xb 0
Rp1b p1xb 0 {rload_pair_p_w0p42_l0p15_f2}
* pair_p_w2_l0p5_f4
Xp2 p2da p2db p2ga p2gb p2t vdd pair_p_w2_l0p5_f4
Ip2 vdd p2t {itail_pair_p_w2_l0p5_f4}
Vp2c p2c 0 {vcm_pair_p_w2_l0p5_f4}
Ep2a p2ga p2c vid 0 0.5
Ep2b p2gb p2c vid 0 -0.5
Vp2a p2da p2xa 0
Rp2a p2xa 0 {rload_pair_p_w2_l0p5_f4}
Vp2b p2db p2xb 0
Rp2b p2xb 0 {rload_pair_p_w2_l0p5_f4}
* pair_p_w8_l2_f12
Xp3 p3da p3db p3ga p3gb p3t vdd pair_p_w8_l2_f12
Ip3 vdd p3t {itail_pair_p_w8_l2_f12}
Vp3c p3c 0 {vcm_pair_p_w8_l2_f12}
Ep3a p3ga p3c vid 0 0.5
Ep3b p3gb p3c vid 0 -0.5
Vp3a p3da p3xa 0
Rp3a p3xa 0 {rload_pair_p_w8_l2_f12}
Vp3b p3db p3xb 0
Rp3b p3xb 0 {rload_pair_p_w8_l2_f12}
* pair_n_w4_l0p5_f8
Xn4 n4da n4db n4ga n4gb n4t 0 pair_n_w4_l0p5_f8
In4 n4t 0 {itail_pair_n_w4_l0p5_f8}
Vn4c n4c 0 {vcm_pair_n_w4_l0p5_f8}
En4a n4ga n4c vid 0 0.5
En4b n4gb n4c vid 0 -0.5
Vn4a vdd n4xa 0
Rn4a n4xa n4da {rload_pair_n_w4_l0p5_f8}
Vn4b vdd n4xb 0
Rn4b n4xb n4db {rload_pair_n_w4_l0p5_f8}
* pair_p_w4_l0p5_f8
Xp4 p4da p4db p4ga p4gb p4t vdd pair_p_w4_l0p5_f8
Ip4 vdd p4t {itail_pair_p_w4_l0p5_f8}
Vp4c p4c 0 {vcm_pair_p_w4_l0p5_f8}
Ep4a p4ga p4c vid 0 0.5
Ep4b p4gb p4c vid 0 -0.5
Vp4a p4da p4xa 0
Rp4a p4xa 0 {rload_pair_p_w4_l0p5_f8}
Vp4b p4db p4xb 0
Rp4b p4xb 0 {rload_pair_p_w4_l0p5_f8}

.control
dc Vid -10m 10m 0.5m
let dn1 = i(Vn1a) - i(Vn1b)
meas dc baln1 when dn1=0
let vos_mv = abs(baln1) * 1000
echo instance pair_n_w0p42_l0p15_f2
print vos_mv
unlet vos_mv
let dn2 = i(Vn2a) - i(Vn2b)
meas dc baln2 when dn2=0
let vos_mv = abs(baln2) * 1000
echo instance pair_n_w1_l1_f6
print vos_mv
unlet vos_mv
let dn3 = i(Vn3a) - i(Vn3b)
meas dc baln3 when dn3=0
let vos_mv = abs(baln3) * 1000
echo instance pair_n_w8_l2_f16
print vos_mv
unlet vos_mv
let dp1 = i(Vp1a) - i(Vp1b)
meas dc balp1 when dp1=0
let vos_mv = abs(balp1) * 1000
echo instance pair_p_w0p42_l0p15_f2
print vos_mv
unlet vos_mv
let dp2 = i(Vp2a) - i(Vp2b)
meas dc balp2 when dp2=0
let vos_mv = abs(balp2) * 1000
echo instance pair_p_w2_l0p5_f4
print vos_mv
unlet vos_mv
let dp3 = i(Vp3a) - i(Vp3b)
meas dc balp3 when dp3=0
let vos_mv = abs(balp3) * 1000
echo instance pair_p_w8_l2_f12
print vos_mv
unlet vos_mv
let dn4 = i(Vn4a) - i(Vn4b)
meas dc baln4 when dn4=0
let vos_mv = abs(baln4) * 1000
echo instance pair_n_w4_l0p5_f8
print vos_mv
unlet vos_mv
let dp4 = i(Vp4a) - i(Vp4b)
meas dc balp4 when dp4=0
let vos_mv = abs(balp4) * 1000
echo instance pair_p_w4_l0p5_f8
print vos_mv
unlet vos_mv
.endc
.end
