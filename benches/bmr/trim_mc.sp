* trim_mc: the trimmed error of the reference under mismatch
*
* bmr fed from {vdd} and driven as benches/bmr/dut.inc says, with one mismatch sample a run
* (signoff draws 30 a corner, with fixed seeds). The shared search (trim_search.inc) finds the
* code nearest vtarget for that sample, as a tester trims each part (design review R3: bit by
* bit, then the codes beside; no reset, no alterparam):
*   vref_err_mv = trimmed Vref - vtarget, in mV
* The search's ops are checked by it (design review R17).
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
let vref_err_mv = trim_err_mv
print vref_err_mv
.endc
.end
