* psrr: supply rejection of the trimmed reference at its filtered output
*
* bmr fed from {vdd} with an ac of 1 on the supply, driven as benches/bmr/dut.inc says: each high
* TRIM bit follows the VDD node, its ac too (second review, case 1). Trimmed at {vdd} with the
* shared search, then .ac from 1 kHz to 10 MHz, at VREF, behind the 2 pF MiM filter:
*   psrr_1mhz_db   = -20 log10 |vref / vdd| at 1 MHz, in dB (the row)
*   psrr_10khz_db, psrr_100khz_db  the same at 10 and 100 kHz, printed for the datasheet
* The ac analysis solves its own operating point: an op solved the same way must give the
* search's Vref within 0.1 mV, or the run is void (it would be another state's rejection).
Vdd vdd 0 dc {vdd} ac 1
.include $ROOT/benches/bmr/dut.inc
.include $ROOT/benches/bmr/trim_search.inc
.control
* The ac solves its own operating point with the solver's state as it stands: so first an op
* here, once more with gmin stepping first if it ends outside the band (dut.inc says why), and
* that setting kept for the ac.
op
let psrr_bad = 0
foreach psrr_net $bmr_nets
  let psrr_v = 1e30
  let psrr_v = v($psrr_net)
  if psrr_v > v(vdd) + 0.05 or psrr_v < -0.05
    let psrr_bad = 1
  end
end
if psrr_bad > 0
  option noopiter
  op
end
.endc
.include $ROOT/benches/bmr/node_check.inc
.control
* Made in the const plot, so that the lets after the ac update them there.
setplot const
let psrr_vref_op = trim_vref
let psrr_10khz_db = 0
let psrr_100khz_db = 0
let psrr_1mhz_db = 0
ac dec 50 1k 10meg
meas ac vdb_10k find vdb(vref) at=10k
meas ac vdb_100k find vdb(vref) at=100k
meas ac vdb_1meg find vdb(vref) at=1meg
let psrr_10khz_db = -vdb_10k
let psrr_100khz_db = -vdb_100k
let psrr_1mhz_db = -vdb_1meg
* The same operating point as the ac's, solved the same way.
op
.endc
.include $ROOT/benches/bmr/node_check.inc
.control
if abs(v(vref) - psrr_vref_op) > 1e-4
  echo "psrr: the ac's operating point is not the trimmed one (Vref $&v(vref) against $&psrr_vref_op)"
  quit 1
end
print psrr_10khz_db
print psrr_100khz_db
print psrr_1mhz_db
.endc
.end
