* trim: Vref at every code of the trim ladder, at the corner
*
* bmr fed from {vdd}, IBIAS loaded as in op.sp, each TRIM bit a VCVS from the VDD node (high) or
* on VSS (low), stepped with `alter` through all 64 codes (design review R3, R10). Prints:
*   vref_err_mv  = Vref - vtarget at the code nearest vtarget, in mV (the trimmed error)
*   step_mv      = the largest |Vref change| between adjacent codes, over every code, in mV
* A node of bmr_nets outside -50 mV .. VDD + 50 mV after any op voids the run (R17).
Vdd vdd 0 {vdd}
Xdut vdd 0 vref ibias trim0 trim1 trim2 trim3 trim4 trim5 bmr
XLOAD ibias ibias 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 m=1
ETRIM0 trim0 0 vdd 0 0
ETRIM1 trim1 0 vdd 0 0
ETRIM2 trim2 0 vdd 0 0
ETRIM3 trim3 0 vdd 0 0
ETRIM4 trim4 0 vdd 0 0
ETRIM5 trim5 0 vdd 0 0
VTGT vtgt 0 {vtarget}
.nodeset v(vref)=0.75 v(xdut.vg)=0.75 v(xdut.pg)=0.65 v(xdut.pc)=0.37 v(xdut.ns)=0.09
+ v(xdut.r5)=0.07 v(xdut.r4)=0.04 v(xdut.r3)=0.02
.control
set num_threads=1
set bmr_nets = ( vdd vref ibias xdut.vg xdut.pg xdut.pc xdut.ns xdut.r5 xdut.r4 xdut.r3 )
* Vectors in the const plot, seen from the plot of every op.
setplot const
let codes = 64
let vc = vector(codes) * 0
let target = 0
let nn = 0
foreach net $bmr_nets
  let nn = nn + 1
end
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
  let nodes = vector(nn) * 0
  let i = 0
  foreach net $bmr_nets
    let x = 1e30
    let x = v($net)
    let nodes[i] = x
    let i = i + 1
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
