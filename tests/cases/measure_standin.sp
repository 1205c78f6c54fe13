* A stand-in deck for the rule that a failed measure voids a run (a test input, no kit models):
* an RC low-pass from an ac supply, measured as psrr.sp measures VREF, at FREQ (a placeholder
* that the test replaces). Outside the swept band the measure fails and the let after it too.
Vdd vdd 0 dc 1.8 ac 1
R1 vdd vref 100k
C1 vref 0 2p
.control
set num_threads=1
setplot const
let psrr_1mhz_db = 0
ac dec 20 1k 100k
meas ac vdb_at find vdb(vref) at=FREQ
let psrr_1mhz_db = -vdb_at
print psrr_1mhz_db
.endc
.end
