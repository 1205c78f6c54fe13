* psrr: supply rejection of the trimmed reference at its filtered output
Vdd vdd 0 dc {vdd} ac 1
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
* Made in the const plot, so that the lets after the ac update them there
setplot const
let psrr_vref_op = trim_vref
let psrr_10khz_db = 0
let psrr_100khz_db = 0
let psrr_1mhz_db = 0

* The ac solves its own operating point
* So it runs with the setting that gave the trimmed op here, and an op solved the same way
* afterwards must give the search's Vref within 0.1 mV, or it would be another state's figure.
op
set oc_where = "before the ac"
.include $ROOT/benches/bmr/op_check.inc
.include $ROOT/benches/bmr/op_method.inc
ac dec 50 1k 10meg
meas ac vdb_10k find vdb(vref) at=10k
meas ac vdb_100k find vdb(vref) at=100k
meas ac vdb_1meg find vdb(vref) at=1meg
let psrr_10khz_db = -vdb_10k
let psrr_100khz_db = -vdb_100k
let psrr_1mhz_db = -vdb_1meg
op
optran 1 1 1 100n 10u 0
option noopiter=0 gminsteps=0
if abs(v(vref) - psrr_vref_op) > 1e-4
  echo "psrr: the ac's operating point is not the trimmed one (Vref $&v(vref) against $&psrr_vref_op)"
  quit 1
end
print psrr_10khz_db
print psrr_100khz_db
print psrr_1mhz_db
.endc
.end
