* tc: temperature coefficient of the reference trimmed at 27 C, from -40 to 125 C
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.include $ROOT/benches/bmr/tc_sweep.inc
.end
