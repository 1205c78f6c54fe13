* trim_standin_bits1: one trim bit, Vref 0.5 V at code 0 and 0.6 V at code 1, target 0.57 V
Vdd vdd 0 1.8
* Load: the op check retries an op that draws under 1 uA
Rload vdd 0 100k
ETRIM0 trim0 0 vdd 0 0
Bout vref 0 V = 0.5 + 0.1*(1*v(trim0)/v(vdd))
VTGT vtgt 0 0.57
.control
set num_threads=1
set trim_bits = 1
set trim_vdd = 1.8
set bmr_nets = ( vdd vref )
set bmr_vss_nets = ( )
set bmr_equal_nets = ( )
.endc
.include TRIM_SEARCH
.control
op
let vref_after = v(vref)
echo code = $&trim_code
echo vref_after = $&vref_after
.endc
.end
