* trim_mc: the trimmed error of the reference under mismatch, one sample a run
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
let vref_err_mv = trim_err_mv
print vref_err_mv
.endc
.end
