* headroom: saturation margin of each transistor group of bmr at 1.6 V, trimmed at 1.8 V
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
alter vdd dc=1.6
op
set oc_where = "at 1.6 V"
.include $ROOT/benches/bmr/op_check.inc

* Groups as design/bmr/bmr.spice draws them (tests/headroom.test holds the two equal)
set headroom_groups = ( m1 m2 m1c m2c m3 m4 m6 m3c m4c m6c )
compose headroom_fingers values 2 8 8 8 4 4 4 4 4 4
compose headroom_pmos values 0 0 0 0 1 1 1 1 1 1

* Least VDS - VDSAT over a group's fingers
* ngspice gives a pfet's VSD and VSDSAT as positive vds and vdsat, so one line serves both.
let headroom_i = 0
foreach group $headroom_groups
  set headroom_model = msky130_fd_pr__nfet_01v8
  if headroom_pmos[headroom_i] eq 1
    set headroom_model = msky130_fd_pr__pfet_01v8
  end
  let headroom_least = 1e30
  let headroom_k = 1
  while headroom_k <= headroom_fingers[headroom_i]
    set headroom_device = @m.xdut.x{$group}_{$&headroom_k}.{$headroom_model}
    let headroom_v = {$headroom_device}[vds] - {$headroom_device}[vdsat]
    if headroom_v < headroom_least
      let headroom_least = headroom_v
    end
    let headroom_k = headroom_k + 1
  end
  let headroom_{$group}_mv = headroom_least * 1000
  print headroom_{$group}_mv
  let headroom_i = headroom_i + 1
end

* RBN's drop: near zero when M1C is wired as a diode (design review R20)
let nc_minus_vg_mv = (v(xdut.nc) - v(xdut.vg)) * 1000
print nc_minus_vg_mv

* A second look: M6's and M2's first fingers, VDS from the node voltages beside the device's own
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
