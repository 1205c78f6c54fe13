* tc_standin: Vref a parabola in temperature with its top, 0.75 V, at 27 C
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
