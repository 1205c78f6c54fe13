* op: supply current of the reference trimmed, and its Vref at the middle code untrimmed
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
* The search trims at 1.8 V and leaves the circuit at the corner's own supply.
let vref_trimmed_mv = v(vref) * 1000
print vref_trimmed_mv
let itotal_ua = -i(vdd) * 1e6
print itotal_ua

* Middle code: the MSB high, every other bit low
let k = 0
while k < $trim_bits - 1
  alter etrim$&k gain=0
  let k = k + 1
end
alter etrim$&k gain=1
op
set oc_where = "at the middle code"
.include $ROOT/benches/bmr/op_check.inc
let vref_mid_mv = v(vref) * 1000
print vref_mid_mv
.endc
.end
