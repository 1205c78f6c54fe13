* line: line sensitivity of the trimmed reference, from 1.6 to 2.0 V
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
* Made in the const plot, so that the ops that follow update them there
setplot const
let line_v16 = 0
let line_v20 = 0

alter vdd dc=1.6
op
set oc_where = "at 1.6 V"
.include $ROOT/benches/bmr/op_check.inc
let line_v16 = v(vref)

alter vdd dc=2.0
op
set oc_where = "at 2.0 V"
.include $ROOT/benches/bmr/op_check.inc
let line_v20 = v(vref)

let line_mv_per_v = abs(line_v20 - line_v16) / 0.4 * 1000
echo "line: Vref $&line_v16 V at 1.6 V, $&line_v20 V at 2.0 V"
print line_mv_per_v
.endc
.end
