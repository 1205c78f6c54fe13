* res: tap error of every resistor array instance of the sweep, no mismatch
Vdd vdd 0 {vdd}

* res_w0p35_l2_u4_taps3: 4 units, taps T1 T2 T3
Xr1 vdd 0 r1t1 r1t2 r1t3 0 res_w0p35_l2_u4_taps3
* res_w0p35_l5_u64_taps7_ring: 64 units, taps T8 T16 T24 T32 T40 T48 T56
Xr2 vdd 0 r2t8 r2t16 r2t24 r2t32 r2t40 r2t48 r2t56 0 res_w0p35_l5_u64_taps7_ring
* res_w0p69_l5_u8_tap1_ring: 8 units, taps T4
Xr3 vdd 0 r3t4 0 res_w0p69_l5_u8_tap1_ring
* res_w1p41_l10_u16_ring: 16 units, no taps: joints J1 to J15
Xr4 vdd 0 0 res_w1p41_l10_u16_ring
* res_w1p41_l20_u6_taps5: 6 units, taps T1 T2 T3 T4 T5
Xr5 vdd 0 r5t1 r5t2 r5t3 r5t4 r5t5 0 0 res_w1p41_l20_u6_taps5
* res_w2p85_l4_u5: 5 units, no taps: joints J1 to J4
Xr6 vdd 0 0 res_w2p85_l4_u5
* res_w5p73_l3_u4_tap1: 4 units, taps T2
Xr7 vdd 0 r7t2 0 res_w5p73_l3_u4_tap1
* res_w1p41_l4_u14_taps4_rows3: 14 units in 3 rows, taps T2 T5 T9 T12
Xr8 vdd 0 r8t2 r8t5 r8t9 r8t12 0 0 res_w1p41_l4_u14_taps4_rows3
* res_w2p85_l3_u12_chains3_rows2: TOP to MID (5 units), MID to BOTTOM (3), TOP to BOTTOM (4)
Xr9 vdd r9mid 0 r9t2 0 res_w2p85_l3_u12_chains3_rows2
* res_w0p35_l9p85_u132_ladder_rows3_ring: NS on vdd, F free, VSS and B0 to B6 on 0
Xr10 vdd r10f 0 0 0 0 0 0 0 0 0 res_w0p35_l9p85_u132_ladder_rows3_ring
* res_w0p69_l12p16_u1_ring: one unit over the kit's unit of the same size
Xr11 vdd r11 0 res_w0p69_l12p16_u1_ring
Xlower11 r11 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=12.16
* res_w0p69_l12p16_u9_tap1_rows3_ring: 9 units in 3 rows, tap T1
Xr12 vdd 0 r12t1 0 res_w0p69_l12p16_u9_tap1_rows3_ring

.control
op
let e = vector(3)
let e[0] = abs(v(r1t1) / v(vdd) - 1 / 4) * 100
let e[1] = abs(v(r1t2) / v(vdd) - 2 / 4) * 100
let e[2] = abs(v(r1t3) / v(vdd) - 3 / 4) * 100
let tap_err_pct = vecmax(e)
echo instance res_w0p35_l2_u4_taps3
print tap_err_pct
unlet tap_err_pct
let e = vector(7)
let e[0] = abs(v(r2t8) / v(vdd) - 8 / 64) * 100
let e[1] = abs(v(r2t16) / v(vdd) - 16 / 64) * 100
let e[2] = abs(v(r2t24) / v(vdd) - 24 / 64) * 100
let e[3] = abs(v(r2t32) / v(vdd) - 32 / 64) * 100
let e[4] = abs(v(r2t40) / v(vdd) - 40 / 64) * 100
let e[5] = abs(v(r2t48) / v(vdd) - 48 / 64) * 100
let e[6] = abs(v(r2t56) / v(vdd) - 56 / 64) * 100
let tap_err_pct = vecmax(e)
echo instance res_w0p35_l5_u64_taps7_ring
print tap_err_pct
unlet tap_err_pct
let tap_err_pct = abs(v(r3t4) / v(vdd) - 4 / 8) * 100
echo instance res_w0p69_l5_u8_tap1_ring
print tap_err_pct
unlet tap_err_pct
let e = vector(15)
let e[0] = abs(v(xr4.j1) / v(vdd) - 1 / 16) * 100
let e[1] = abs(v(xr4.j2) / v(vdd) - 2 / 16) * 100
let e[2] = abs(v(xr4.j3) / v(vdd) - 3 / 16) * 100
let e[3] = abs(v(xr4.j4) / v(vdd) - 4 / 16) * 100
let e[4] = abs(v(xr4.j5) / v(vdd) - 5 / 16) * 100
let e[5] = abs(v(xr4.j6) / v(vdd) - 6 / 16) * 100
let e[6] = abs(v(xr4.j7) / v(vdd) - 7 / 16) * 100
let e[7] = abs(v(xr4.j8) / v(vdd) - 8 / 16) * 100
let e[8] = abs(v(xr4.j9) / v(vdd) - 9 / 16) * 100
let e[9] = abs(v(xr4.j10) / v(vdd) - 10 / 16) * 100
let e[10] = abs(v(xr4.j11) / v(vdd) - 11 / 16) * 100
let e[11] = abs(v(xr4.j12) / v(vdd) - 12 / 16) * 100
let e[12] = abs(v(xr4.j13) / v(vdd) - 13 / 16) * 100
let e[13] = abs(v(xr4.j14) / v(vdd) - 14 / 16) * 100
let e[14] = abs(v(xr4.j15) / v(vdd) - 15 / 16) * 100
let tap_err_pct = vecmax(e)
echo instance res_w1p41_l10_u16_ring
print tap_err_pct
unlet tap_err_pct
let e = vector(5)
let e[0] = abs(v(r5t1) / v(vdd) - 1 / 6) * 100
let e[1] = abs(v(r5t2) / v(vdd) - 2 / 6) * 100
let e[2] = abs(v(r5t3) / v(vdd) - 3 / 6) * 100
let e[3] = abs(v(r5t4) / v(vdd) - 4 / 6) * 100
let e[4] = abs(v(r5t5) / v(vdd) - 5 / 6) * 100
let tap_err_pct = vecmax(e)
echo instance res_w1p41_l20_u6_taps5
print tap_err_pct
unlet tap_err_pct
let e = vector(4)
let e[0] = abs(v(xr6.j1) / v(vdd) - 1 / 5) * 100
let e[1] = abs(v(xr6.j2) / v(vdd) - 2 / 5) * 100
let e[2] = abs(v(xr6.j3) / v(vdd) - 3 / 5) * 100
let e[3] = abs(v(xr6.j4) / v(vdd) - 4 / 5) * 100
let tap_err_pct = vecmax(e)
echo instance res_w2p85_l4_u5
print tap_err_pct
unlet tap_err_pct
let tap_err_pct = abs(v(r7t2) / v(vdd) - 2 / 4) * 100
echo instance res_w5p73_l3_u4_tap1
print tap_err_pct
unlet tap_err_pct
let e = vector(4)
let e[0] = abs(v(r8t2) / v(vdd) - 2 / 14) * 100
let e[1] = abs(v(r8t5) / v(vdd) - 5 / 14) * 100
let e[2] = abs(v(r8t9) / v(vdd) - 9 / 14) * 100
let e[3] = abs(v(r8t12) / v(vdd) - 12 / 14) * 100
let tap_err_pct = vecmax(e)
echo instance res_w1p41_l4_u14_taps4_rows3
print tap_err_pct
unlet tap_err_pct
* The first two chains are 8 units in series from TOP down to BOTTOM, MID at unit 5, so
* their joint k sits at 1 - k / 8 of TOP; joint k of the third sits at 1 - (k - 8) / 4.
let e = vector(10)
let e[0] = abs(v(xr9.j1) / v(vdd) - (1 - 1 / 8)) * 100
let e[1] = abs(v(r9t2) / v(vdd) - (1 - 2 / 8)) * 100
let e[2] = abs(v(xr9.j3) / v(vdd) - (1 - 3 / 8)) * 100
let e[3] = abs(v(xr9.j4) / v(vdd) - (1 - 4 / 8)) * 100
let e[4] = abs(v(r9mid) / v(vdd) - (1 - 5 / 8)) * 100
let e[5] = abs(v(xr9.j6) / v(vdd) - (1 - 6 / 8)) * 100
let e[6] = abs(v(xr9.j7) / v(vdd) - (1 - 7 / 8)) * 100
let e[7] = abs(v(xr9.j9) / v(vdd) - (1 - 1 / 4)) * 100
let e[8] = abs(v(xr9.j10) / v(vdd) - (1 - 2 / 4)) * 100
let e[9] = abs(v(xr9.j11) / v(vdd) - (1 - 3 / 4)) * 100
let tap_err_pct = vecmax(e)
echo instance res_w2p85_l3_u12_chains3_rows2
print tap_err_pct
unlet tap_err_pct
* F has one unit above it and four in parallel below, a quarter unit: it sits at 1/5 of NS.
* A branch of n units from NS, its first unit s along the serpentine, holds joint J<j> at
* 1 - (j - s + 1) / n of NS. Branches of 64 down to 2 units start at units 6, 70, 102, 118,
* 126 and 130; the last branch, one unit, has no joint.
let e = vector(121)
let e[0] = abs(v(r10f) / v(vdd) - 1 / 5) * 100
let i = 1
let s = 6
foreach n 64 32 16 8 4 2
  let j = s
  while j < s + $n - 1
    let e[i] = abs(v(xr10.j$&j) / v(vdd) - (1 - (j - s + 1) / $n)) * 100
    let i = i + 1
    let j = j + 1
  end
  let s = s + $n
end
let tap_err_pct = vecmax(e)
echo instance res_w0p35_l9p85_u132_ladder_rows3_ring
print tap_err_pct
unlet tap_err_pct
let tap_err_pct = abs(v(r11) / v(vdd) - 1 / 2) * 100
echo instance res_w0p69_l12p16_u1_ring
print tap_err_pct
unlet tap_err_pct
let tap_err_pct = abs(v(r12t1) / v(vdd) - 1 / 9) * 100
echo instance res_w0p69_l12p16_u9_tap1_rows3_ring
print tap_err_pct
unlet tap_err_pct
.endc
.end
