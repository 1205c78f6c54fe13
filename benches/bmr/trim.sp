* trim: Vref at every code of the trim ladder
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.control
* Tight tolerances
* At the defaults a code's Vref carries up to 0.4 mV of solver noise, as much as a tenth of a
* step; reltol 1e-6 resolves each to under a microvolt (docs/bmr.md, solving the operating point).
option reltol=1e-6

* Vectors in the const plot, seen from the plot of every op
setplot const
let bits = $trim_bits
let codes = 2^bits
let vc = vector(codes) * 0
let target = 0
let last = codes - 1
let rest = 0
let k = 0
let c = 0

while c < codes
  * Only the const plot is kept from one code to the next; each op's plot slows every later one.
  destroy all
  let rest = c
  let k = bits - 1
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
  set oc_where = "at code $&c"
.include $ROOT/benches/bmr/op_check.inc
  let vc[c] = v(vref)
  let target = v(vtgt)
  * A core that holds no current reads so at every code, each op costing source stepping
  if $oc_stuck >= 8
    let last = c
    echo "trim: under 1 uA at eight codes in a row, to code $&c; the codes after it are not read, and no step is printed"
    break
  end
  let c = c + 1
end

* Nearest code and largest step
let best = 0
let step = 0
let c = 1
while c <= last
  if abs(vc[c] - target) < abs(vc[best] - target)
    let best = c
  end
  if abs(vc[c] - vc[c - 1]) > step
    let step = abs(vc[c] - vc[c - 1])
  end
  let c = c + 1
end
let v_first = vc[0]
let v_last = vc[last]
echo "trim: code $&best nearest the target; Vref from $&v_first at code 0 to $&v_last at code $&last"
let vref_err_mv = (vc[best] - target) * 1000
print vref_err_mv
if last eq codes - 1
  let step_mv = step * 1000
  print step_mv
end
.endc
.end
