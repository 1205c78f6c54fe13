* trim_standin_bits10: ten trim bits, Vref 2^-11 V a code from 0.5 V, target 512.82 codes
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
ETRIM7 trim7 0 vdd 0 0
ETRIM8 trim8 0 vdd 0 0
ETRIM9 trim9 0 vdd 0 0
Bout vref 0 V = 0.5 + 0.00048828125*(1*v(trim0)/v(vdd) + 2*v(trim1)/v(vdd) + 4*v(trim2)/v(vdd)
+ + 8*v(trim3)/v(vdd) + 16*v(trim4)/v(vdd) + 32*v(trim5)/v(vdd) + 64*v(trim6)/v(vdd)
+ + 128*v(trim7)/v(vdd) + 256*v(trim8)/v(vdd) + 512*v(trim9)/v(vdd))
VTGT vtgt 0 0.7504
.control
set num_threads=1
set trim_bits = 10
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
