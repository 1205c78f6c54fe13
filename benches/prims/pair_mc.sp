* pair_mc: input offset from mismatch of the OTA's input pair, pair_n_w4_l0p5_f8
*
* The same set-up as pair.sp for pair_n_w4_l0p5_f8: the tail current itail_NAME of
* benches/prims/pair_bias.inc out of T, the gates at vcm_NAME plus and minus half of vid,
* V(GA) - V(GB), each drain with its load rload_NAME to VDD and a 0 V source in series that
* reads its current, the body on VSS. signoff runs it once for each mismatch sample; the row
* pair_sigma takes the sigma of
*   vos_mv = (vid at I(DA) = I(DB)) x 1000   (signed)
* found by a dc sweep of vid from -40 mV to +40 mV in 0.5 mV steps, interpolated linearly.
* A balance outside the sweep fails the meas, and the next line that uses it ends in an
* ngspice error: no number is printed.
* Ports: DA DB GA GB T B.
.include $ROOT/benches/prims/pair_bias.inc
Vdd vdd 0 {vdd}
Vid vid 0 0
Xn4 n4da n4db n4ga n4gb n4t 0 pair_n_w4_l0p5_f8
In4 n4t 0 {itail_pair_n_w4_l0p5_f8}
Vn4c n4c 0 {vcm_pair_n_w4_l0p5_f8}
En4a n4ga n4c vid 0 0.5
En4b n4gb n4c vid 0 -0.5
Vn4a vdd n4xa 0
Rn4a n4xa n4da {rload_pair_n_w4_l0p5_f8}
Vn4b vdd n4xb 0
Rn4b n4xb n4db {rload_pair_n_w4_l0p5_f8}

.control
dc Vid -40m 40m 0.5m
let dn4 = i(Vn4a) - i(Vn4b)
meas dc baln4 when dn4=0
let vos_mv = baln4 * 1000
print vos_mv
.endc
.end
