* startup_supply_standin: Vref rising 2^-8 V a code and 50 mV a volt of supply, for startup.sp
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VTRAMP tramp 0 {tramp}
.param vdd=1.8 tramp=1e-6
* Load: the op check retries an op that draws under 1 uA
Rload vdd 0 100k
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
ETRIM6 trim6 0 vdd 0 0
Xdut vdd vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 standin
VTGT vtgt 0 0.8035

* The nets that startup.sp sets at 0 V, each on a resistor of its own
.subckt standin vdd vref t0 t1 t2 t3 t4 t5 t6
* The bits as fractions of the supply, which is 0 V at the start of the ramp; Vref no higher
* than the supply, as the startup bench's check of every sample asks
Bout vref 0 V = min(v(vdd), 0.5 + 0.05*(v(vdd) - 1.8) + 0.00390625*(1*v(t0) + 2*v(t1)
+ + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6))/max(v(vdd), 0.1))
Rvg vg 0 1meg
Rnc nc 0 1meg
Rd1 d1 0 1meg
Rd2 d2 0 1meg
.ends

.control
set num_threads=1
set trim_bits = 7
set trim_vdd = 1.8
set bmr_nets = ( vdd vref )
set bmr_vss_nets = ( )
set bmr_equal_nets = ( )
.endc
STARTUP_BENCH
.end
