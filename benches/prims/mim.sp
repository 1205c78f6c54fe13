* mim: capacitance of each group of every MiM array instance of the sweep, wiring included
*
* The common bottom plate BOT of every array is driven from vdd (dc) with ac 1; each group's
* top plate T<letter> is held at 0 by a 0 V source whose current reads that group alone, the
* other groups held too. One ac point at f = 100 kHz:
*   C(group) = |I(source)| / (2 pi f)
* The extracted plates and wires have tens of ohms in series with at most a few pF: at 100 kHz
* their phase shifts |I| by under 1e-8 of itself.
* For every array of two or more groups, with r(group) its drawn share of the ratio, prints
*   ratio_err_pct = (max C/r / min C/r - 1) x 100
* the largest |C(i) / C(j) / (r(i) / r(j)) - 1| x 100 over every ordered pair of groups.
* Prints then, for the datasheet and judged by no row, each group's c_t<letter>_ff, C in fF.
* Each instance's figures follow a line naming it.
* Ports: T<letter>... BOT.
Vdd vdd 0 {vdd}
Vbot bot 0 dc {vdd} ac 1

* mim_w2_l2_r2c2: one group
Xm1 m1a bot mim_w2_l2_r2c2
Vm1a m1a 0 0
* mim_w5_l5_r3c3: one group
Xm2 m2a bot mim_w5_l5_r3c3
Vm2a m2a 0 0
* mim_w3_l3_r2c2_1to1: groups A B, 1:1
Xm3 m3a m3b bot mim_w3_l3_r2c2_1to1
Vm3a m3a 0 0
Vm3b m3b 0 0
* mim_w4_l8_r2c4_1to1: groups A B, 1:1
Xm4 m4a m4b bot mim_w4_l8_r2c4_1to1
Vm4a m4a 0 0
Vm4b m4b 0 0
* mim_w7_l7_r2c5_1to4: groups A B, 1:4
Xm5 m5a m5b bot mim_w7_l7_r2c5_1to4
Vm5a m5a 0 0
Vm5b m5b 0 0
* mim_w5_l5_r2c3_1to1to1: groups A B C, 1:1:1
Xm6 m6a m6b m6c bot mim_w5_l5_r2c3_1to1to1
Vm6a m6a 0 0
Vm6b m6b 0 0
Vm6c m6c 0 0
* mim_w6_l6_r4c4_1to1to2: groups A B C, 1:1:2
Xm7 m7a m7b m7c bot mim_w6_l6_r4c4_1to1to2
Vm7a m7a 0 0
Vm7b m7b 0 0
Vm7c m7c 0 0
* mim_w10_l10_r2c5_2pf: one group
Xm8 m8a bot mim_w10_l10_r2c5_2pf
Vm8a m8a 0 0

.control
ac lin 1 100k 100k
let f = 100e3
let ca = mag(i(vm1a)) / (2 * pi * f)
echo instance mim_w2_l2_r2c2
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let ca = mag(i(vm2a)) / (2 * pi * f)
echo instance mim_w5_l5_r3c3
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let ca = mag(i(vm3a)) / (2 * pi * f)
let cb = mag(i(vm3b)) / (2 * pi * f)
echo instance mim_w3_l3_r2c2_1to1
let n = vector(2)
let n[0] = ca / 1
let n[1] = cb / 1
let ratio_err_pct = (vecmax(n) / vecmin(n) - 1) * 100
print ratio_err_pct
unlet ratio_err_pct
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let c_tb_ff = cb * 1e15
print c_tb_ff
unlet c_tb_ff
let ca = mag(i(vm4a)) / (2 * pi * f)
let cb = mag(i(vm4b)) / (2 * pi * f)
echo instance mim_w4_l8_r2c4_1to1
let n = vector(2)
let n[0] = ca / 1
let n[1] = cb / 1
let ratio_err_pct = (vecmax(n) / vecmin(n) - 1) * 100
print ratio_err_pct
unlet ratio_err_pct
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let c_tb_ff = cb * 1e15
print c_tb_ff
unlet c_tb_ff
let ca = mag(i(vm5a)) / (2 * pi * f)
let cb = mag(i(vm5b)) / (2 * pi * f)
echo instance mim_w7_l7_r2c5_1to4
let n = vector(2)
let n[0] = ca / 1
let n[1] = cb / 4
let ratio_err_pct = (vecmax(n) / vecmin(n) - 1) * 100
print ratio_err_pct
unlet ratio_err_pct
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let c_tb_ff = cb * 1e15
print c_tb_ff
unlet c_tb_ff
let ca = mag(i(vm6a)) / (2 * pi * f)
let cb = mag(i(vm6b)) / (2 * pi * f)
let cc = mag(i(vm6c)) / (2 * pi * f)
echo instance mim_w5_l5_r2c3_1to1to1
let n = vector(3)
let n[0] = ca / 1
let n[1] = cb / 1
let n[2] = cc / 1
let ratio_err_pct = (vecmax(n) / vecmin(n) - 1) * 100
print ratio_err_pct
unlet ratio_err_pct
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let c_tb_ff = cb * 1e15
print c_tb_ff
unlet c_tb_ff
let c_tc_ff = cc * 1e15
print c_tc_ff
unlet c_tc_ff
let ca = mag(i(vm7a)) / (2 * pi * f)
let cb = mag(i(vm7b)) / (2 * pi * f)
let cc = mag(i(vm7c)) / (2 * pi * f)
echo instance mim_w6_l6_r4c4_1to1to2
let n = vector(3)
let n[0] = ca / 1
let n[1] = cb / 1
let n[2] = cc / 2
let ratio_err_pct = (vecmax(n) / vecmin(n) - 1) * 100
print ratio_err_pct
unlet ratio_err_pct
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
let c_tb_ff = cb * 1e15
print c_tb_ff
unlet c_tb_ff
let c_tc_ff = cc * 1e15
print c_tc_ff
unlet c_tc_ff
let ca = mag(i(vm8a)) / (2 * pi * f)
echo instance mim_w10_l10_r2c5_2pf
let c_ta_ff = ca * 1e15
print c_ta_ff
unlet c_ta_ff
.endc
.end
