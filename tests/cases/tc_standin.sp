* tc_standin: a stand-in for bmr, for the tc bench's temperature sweep (tests/tc_bench.test):
* Vref a parabola in temperature with its top at 27 C, 0.75 V there, so that the trimmed Vref at
* 27 C is the greatest of the points. A node x of bmr_nets stays at 0.5 V. The test replaces
* TC_SWEEP with the path of benches/bmr/tc_sweep.inc, and edits copies of this deck for other
* curves, for x outside the band and for missing input. trim_vref stands for the search's result.
Vdd vdd 0 1.8
* Load: the op check retries an op that draws under 1 uA
Rload vdd 0 100k
Bout vref 0 V = 0.75 - 1e-6*(temper-27)*(temper-27)
Bx x 0 V = 0.5
.control
set num_threads=1
set bmr_nets = ( vdd vref x )
set bmr_vss_nets = ( )
set bmr_equal_nets = ( )
setplot const
let trim_vref = 0.75
.endc
.include TC_SWEEP
.end
