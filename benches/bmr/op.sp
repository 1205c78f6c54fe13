* op: supply current of the reference trimmed, and its Vref at the middle code untrimmed
*
* bmr fed from {vdd}; IBIAS loaded by a diode-connected nfet to VSS, as a user's block would
* load it. Each TRIM bit is a VCVS from the VDD node (gain 1, high) or on VSS (gain 0, low),
* stepped with `alter` (design review R3; second review, case 1). The shared search
* (trim_search.inc) finds the code nearest vtarget; then:
*   itotal_ua    = every current from VDD at that code, in uA
*   vref_mid_mv  = Vref at the middle code (only the MSB high), untrimmed, in mV
* Nodeset and node check only on ports and on the nets that the layout labels in its top cell
* (design review R17): vg, pg, pc, ns and the ladder's r5, r4, r3. A node outside -50 mV ..
* VDD + 50 mV voids the run.
Vdd vdd 0 {vdd}
Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 bmr
XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
VTGT vtgt 0 {vtarget}
.nodeset v(vref)=0.75 v(xdut.vg)=0.75 v(xdut.pg)=0.65 v(xdut.pc)=0.37 v(xdut.ns)=0.09
+ v(xdut.r5)=0.07 v(xdut.r4)=0.04 v(xdut.r3)=0.02
.control
set num_threads=1
set trim_bits = 6
set bmr_nets = ( vdd vref ibias xdut.vg xdut.pg xdut.pc xdut.ns xdut.r5 xdut.r4 xdut.r3 )
.endc
.include $ROOT/benches/bmr/trim_search.inc
.control
let itotal_ua = -i(vdd) * 1e6
print itotal_ua
* The middle code: the MSB high, every other bit low.
alter etrim0 gain=0
alter etrim1 gain=0
alter etrim2 gain=0
alter etrim3 gain=0
alter etrim4 gain=0
alter etrim5 gain=1
op
.endc
.include $ROOT/benches/bmr/node_check.inc
.control
let vref_mid_mv = v(vref) * 1000
print vref_mid_mv
.endc
.end
