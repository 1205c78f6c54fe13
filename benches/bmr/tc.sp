* tc: temperature coefficient of the reference trimmed at 27 C, from -40 to 125 C
*
* bmr fed from {vdd} and driven as benches/bmr/dut.inc says. Run at the 27 C corners only: the
* shared search (trim_search.inc) trims there, as a tester does, and the code is then held
* while an op at each temperature from -40 to 125 C in steps of 5 C reads Vref. With the trimmed
* Vref at 27 C among the points, the box method:
*   tc_ppm = (max - min) / (Vref(27 C) x 165 C) x 1e6, in ppm/C
* The search's ops are checked by it; the temperature sweep is benches/bmr/tc_sweep.inc, which
* checks each of its ops as node_check.inc checks one (design review R17).
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.include $ROOT/benches/bmr/tc_sweep.inc
.end
