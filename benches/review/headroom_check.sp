* headroom_check: M6's and M2's margins from node voltages beside the device's own figures
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
alter vdd dc=1.6
op
set oc_where = "at 1.6 V"
.include $ROOT/benches/bmr/op_check.inc

* M6, finger 1: source on VDD, drain p6
let m6_vsd_nodes_mv = (v(vdd) - v(xdut.p6)) * 1000
let m6_vsd_device_mv = @m.xdut.xm6_1.msky130_fd_pr__pfet_01v8[vds] * 1000
let m6_vsdsat_mv = @m.xdut.xm6_1.msky130_fd_pr__pfet_01v8[vdsat] * 1000
let m6_overdrive_mv = (abs(@m.xdut.xm6_1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.xm6_1.msky130_fd_pr__pfet_01v8[vth])) * 1000
print m6_vsd_nodes_mv m6_vsd_device_mv m6_vsdsat_mv m6_overdrive_mv

* M2, finger 1: drain d2, source ns
let m2_vds_nodes_mv = (v(xdut.d2) - v(xdut.ns)) * 1000
let m2_vds_device_mv = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[vds] * 1000
let m2_vdsat_mv = @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[vdsat] * 1000
let m2_overdrive_mv = (@m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xm2_1.msky130_fd_pr__nfet_01v8[vth]) * 1000
print m2_vds_nodes_mv m2_vds_device_mv m2_vdsat_mv m2_overdrive_mv
.endc
.end
