* op: supply current of the reference trimmed, and its Vref at the middle code untrimmed
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.control
* Trimmed at 1.8 V as the specification says, then run at the corner's own supply
setplot const
let op_supply = @vdd[dc]
alter vdd dc=1.8
.endc
.include $ROOT/benches/bmr/trim_search.inc
.control
if op_supply ne 1.8
  alter vdd dc=$&op_supply
  op
  set oc_where = "at the corner's supply"
.include $ROOT/benches/bmr/op_check.inc
end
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
