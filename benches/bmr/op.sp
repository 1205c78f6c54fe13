* op: supply current of the reference trimmed, and its Vref at the middle code untrimmed
*
* bmr fed from {vdd} and driven as benches/bmr/dut.inc says. The shared search (trim_search.inc)
* finds the code nearest vtarget; then:
*   itotal_ua    = every current from VDD at that code, in uA
*   vref_mid_mv  = Vref at the middle code (only the MSB high), untrimmed, in mV
* After every op a node of bmr_nets outside -50 mV .. VDD + 50 mV voids the run (R17).
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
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
