* startup: start-up of the trimmed reference from the zero-current state
*
* bmr driven as benches/bmr/dut.inc says, fed from VDD ramped from 0 to {vdd} in {tramp} (the
* specification's 1 us and 1 ms). The shared search (trim_search.inc) trims first, in ops at
* the supply's dc value {vdd}; its Vref is the centre of the band, Vop. Then a transient from
* the zero-current state: every node at 0 V (`uic`, and an .ic at 0 V on each node that
* dut.inc's .nodeset would otherwise start from), tramp + 60 us long, its largest step tramp /
* 2000 or 50 ns, whichever is longer (a 1 ms ramp in steps of 20 ns took about 6 minutes);
* startup_measure.inc then prints t_settle_us and i_end_ua as the specification defines them.
* Every sample of the run is held to the node check's band (-50 mV .. V(vdd) + 50 mV, design
* review R17): a node of bmr_nets outside it, or one that cannot be read, voids the run.
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* tramp as a node, read by the .control below.
VTRAMP tramp 0 {tramp}
.include $ROOT/benches/bmr/dut.inc
.ic v(vref)=0 v(xdut.vg)=0 v(xdut.pg)=0 v(xdut.pc)=0 v(xdut.ns)=0
+ v(xdut.r5)=0 v(xdut.r4)=0 v(xdut.r3)=0
* Made in the const plot, so that the search's ops and the transient see them.
.control
setplot const
let su_vop = 0
let su_tramp = 0
let su_stop = 0
let su_tmax = 0
.endc
.include $ROOT/benches/bmr/trim_search.inc
.control
let su_vop = trim_vref
let su_tramp = v(tramp)
let su_stop = su_tramp + 60e-6
let su_tmax = su_tramp / 2000
if su_tmax < 50e-9
  let su_tmax = 50e-9
end
tran $&su_tmax $&su_stop 0 $&su_tmax uic
.endc
.include $ROOT/benches/bmr/startup_measure.inc
.end
