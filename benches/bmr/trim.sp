* trim: Vref at every code of the trim ladder, at the corner
*
* bmr fed from {vdd} and driven as benches/bmr/dut.inc says, its TRIM bits stepped with `alter`
* through all 64 codes (design review R3, R10). Prints:
*   vref_err_mv  = Vref - vtarget at the code nearest vtarget, in mV (the trimmed error)
*   step_mv      = the largest |Vref change| between adjacent codes, over every code, in mV
* A node of bmr_nets outside -50 mV .. VDD + 50 mV after any op voids the run (R17).
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.control
* Vectors in the const plot, seen from the plot of every op.
setplot const
let codes = 64
let vc = vector(codes) * 0
let target = 0
let nn = 0
foreach net $bmr_nets
  let nn = nn + 1
end
* The loop's own vectors too: a retried op makes a new plot between their lets.
let tries = 0
let i = 0
let x = 0
let nodes = vector(nn) * 0
let c = 0
while c < codes
  * TRIMk high (gain 1, on VDD) where bit k of c is set.
  let rest = c
  let k = 5
  while k >= 0
    if rest >= 2^k
      alter etrim$&k gain=1
      let rest = rest - 2^k
    else
      alter etrim$&k gain=0
    end
    let k = k - 1
  end
  op
  * The nodes of bmr_nets; outside the band, once more with gmin stepping first (dut.inc says
  * why), then by source stepping alone, each read again.
  let tries = 0
  while tries < 3
    let nodes = nodes * 0
    let i = 0
    foreach net $bmr_nets
      let x = 1e30
      let x = v($net)
      let nodes[i] = x
      let i = i + 1
    end
    if vecmax(nodes) <= v(vdd) + 0.05 and vecmin(nodes) >= -0.05
      break
    end
    if tries eq 0
      option noopiter
      op
      option noopiter=0
    end
    if tries eq 1
      option noopiter gminsteps=0
      op
      option noopiter=0 gminsteps=1
    end
    let tries = tries + 1
  end
  if vecmax(nodes) > v(vdd) + 0.05 or vecmin(nodes) < -0.05
    echo "node_check: a node of bmr_nets outside -0.05 .. V(vdd) + 0.05 (or not found) at code $&c"
    print nodes
    quit 1
  end
  let vc[c] = v(vref)
  let target = v(vtgt)
  let c = c + 1
end
let best = 0
let step = 0
let c = 1
while c < codes
  if abs(vc[c] - target) < abs(vc[best] - target)
    let best = c
  end
  if abs(vc[c] - vc[c - 1]) > step
    let step = abs(vc[c] - vc[c - 1])
  end
  let c = c + 1
end
let v_first = vc[0]
let v_last = vc[codes - 1]
echo "trim: code $&best nearest the target; Vref from $&v_first at code 0 to $&v_last at the last code"
let vref_err_mv = (vc[best] - target) * 1000
let step_mv = step * 1000
print vref_err_mv
print step_mv
.endc
.end
