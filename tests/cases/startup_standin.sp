* startup_standin: a stand-in for bmr, for the startup bench's measure (tests/startup_bench.test):
* Vref a piecewise-linear source that rises from 0 V to 0.75 V, the band's centre, in 20 us,
* after a supply ramp of 1 us; a load of 180 kOhm draws 10 uA from VDD at 1.8 V; a node x of
* bmr_nets rises with VDD to 0.5 V and stays there. The test replaces STARTUP_MEASURE with the
* path of benches/bmr/startup_measure.inc, and edits copies of this deck for other waveforms,
* for x outside the band and for missing input. su_vop and su_tramp stand for the bench's own.
Vdd vdd 0 dc 1.8 pwl(0 0 1u 1.8)
Rload vdd 0 180k
Vref vref 0 pwl(0 0 20u 0.75)
Vx x 0 pwl(0 0 1u 0.5)
.control
set num_threads=1
set bmr_nets = ( vdd vref x )
setplot const
let su_vop = 0.75
let su_tramp = 1e-6
tran 10n 61u 0 10n
.endc
.include STARTUP_MEASURE
.end
