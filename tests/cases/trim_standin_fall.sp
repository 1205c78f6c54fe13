* trim_standin_fall: Vref falling 2^-8 V a code from 0.9 V, target between codes 38 and 39
Vdd vdd 0 1.8
* Load: the op check retries an op that draws under 1 uA
Rload vdd 0 100k
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
ETRIM6 trim6 0 vdd 0 0
Bout vref 0 V = 0.9 + 0.00390625*(-1*v(trim0)/v(vdd) + -2*v(trim1)/v(vdd) + -4*v(trim2)/v(vdd)
+ + -8*v(trim3)/v(vdd) + -16*v(trim4)/v(vdd) + -32*v(trim5)/v(vdd) + -64*v(trim6)/v(vdd))
VTGT vtgt 0 0.7480
.control
set num_threads=1
set trim_bits = 7
set trim_vdd = 1.8
set bmr_nets = ( vdd vref )
set bmr_vss_nets = ( )
set bmr_equal_nets = ( )
.endc
.include TRIM_SEARCH
.control
* The sources stay at the kept code: a new op reads its Vref.
op
let vref_after = v(vref)
echo code = $&trim_code
echo vref_after = $&vref_after
.endc
.end
