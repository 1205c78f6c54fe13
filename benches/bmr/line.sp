* line: line sensitivity of the trimmed reference, from 1.6 to 2.0 V
*
* bmr fed from {vdd} and driven as benches/bmr/dut.inc says: each high TRIM bit follows the
* swept VDD node, so a closed switch's Ron moves with the supply as in use (second review,
* case 1). Trimmed at {vdd} with the shared search, then an op at 1.6 V and one at 2.0 V:
*   line_mv_per_v = |Vref(2.0 V) - Vref(1.6 V)| / 0.4 V, in mV/V
* After every op a node of bmr_nets outside -50 mV .. VDD + 50 mV voids the run (R17).
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
* Made in the const plot, so that the ops that follow update them there.
setplot const
let line_v16 = 0
let line_v20 = 0
alter vdd dc=1.6
op
.endc
.include $ROOT/benches/bmr/node_check.inc
.control
let line_v16 = v(vref)
alter vdd dc=2.0
op
.endc
.include $ROOT/benches/bmr/node_check.inc
.control
let line_v20 = v(vref)
let line_mv_per_v = abs(line_v20 - line_v16) / 0.4 * 1000
echo "line: Vref $&line_v16 V at 1.6 V, $&line_v20 V at 2.0 V"
print line_mv_per_v
.endc
.end
