* startup: start-up of the trimmed reference from the zero-current state
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VTRAMP tramp 0 {tramp}
.include $ROOT/benches/bmr/dut.inc
* Zero-current state
* A uic run starts from the nodeset's values, so every nodeset node is held at 0 V here.
.ic v(xdut.vg)=0 v(xdut.nc)=0 v(xdut.d1)=0 v(xdut.d2)=0

* Made in the const plot, so that the search's ops and the transient see them
.control
setplot const
let su_vop = 0
let su_tramp = 0
let su_stop = 0
let su_tmax = 0
.endc
.include $ROOT/benches/bmr/trim_search.inc
.control
* Trimmed at 1.8 V, read at the corner's own supply by the search's last op
let su_vop = trim_vref
let su_tramp = v(tramp)
let su_stop = su_tramp + 60e-6
* A 1 ms ramp in steps of 20 ns took about 6 minutes. Steps of 100 ns read t_settle within
* 0.01 us of 50 ns ones in about two thirds of the time (docs/bmr.md, start-up).
let su_tmax = su_tramp / 1000
if su_tmax < 100e-9
  let su_tmax = 100e-9
end
tran $&su_tmax $&su_stop 0 $&su_tmax uic
.endc
.include $ROOT/benches/bmr/startup_measure.inc
.end
