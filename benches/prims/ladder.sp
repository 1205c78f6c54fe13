* ladder: resistance of the drawn trim ladder beside the schematic's, at ten codes
.include $ROOT/benches/prims/ladder_schematic.inc
Vdd vdd 0 {vdd}

* NS at 0.1 V: about 2.5 uA a branch across R at the middle code, as in the reference
Vdut ns_dut 0 0.1
Vsch ns_sch 0 0.1
Xdut ns_dut 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 ladder_w0p35_l9p85_bits7
Xsch ns_sch 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 bmr_ladder_schematic

* TRIM bits from the VDD node, stepped with alter
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
ETRIM6 trim6 0 vdd 0 0

.control
set num_threads=1

* Resistances at codes that hold every bit alone, and the carry
* Each op's plot is dropped before the next, so that a failed op leaves no current of an
* earlier code to read. The vectors kept live in the const plot, which destroy spares.
set codes = ( 0 1 2 4 8 16 32 63 64 127 )
setplot const
let r_dut = vector(10)
let r_sch = vector(10)
let n = 0
foreach c $codes
  destroy all
  let k = 0
  while k < 7
    let bit = floor($c / 2^k) - 2 * floor($c / 2^(k + 1))
    alter etrim$&k gain=$&bit
    let k = k + 1
  end
  op
  let i_dut = 0
  let i_sch = 0
  let i_dut = -i(vdut)
  let i_sch = -i(vsch)
  if i_dut <= 0 or i_sch <= 0
    echo "ladder: no current into NS read at code $c (dut $&i_dut A, schematic $&i_sch A)"
    quit 1
  end
  let r_dut[n] = 0.1 / i_dut
  let r_sch[n] = 0.1 / i_sch
  let n = n + 1
end

echo instance ladder_w0p35_l9p85_bits7
let r_err_pct = vecmax(abs(r_dut / r_sch - 1)) * 100
print r_err_pct
let r_dut_code0_kohm = r_dut[0] / 1000
let r_sch_code0_kohm = r_sch[0] / 1000
let r_dut_code1_kohm = r_dut[1] / 1000
let r_sch_code1_kohm = r_sch[1] / 1000
let r_dut_code63_kohm = r_dut[7] / 1000
let r_sch_code63_kohm = r_sch[7] / 1000
let r_dut_code64_kohm = r_dut[8] / 1000
let r_sch_code64_kohm = r_sch[8] / 1000
let r_dut_code127_kohm = r_dut[9] / 1000
let r_sch_code127_kohm = r_sch[9] / 1000
print r_dut_code0_kohm r_sch_code0_kohm r_dut_code1_kohm r_sch_code1_kohm
print r_dut_code63_kohm r_sch_code63_kohm r_dut_code64_kohm r_sch_code64_kohm
print r_dut_code127_kohm r_sch_code127_kohm
.endc
.end
