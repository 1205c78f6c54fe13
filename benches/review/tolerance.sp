* tolerance: Vref at every code at reltol 1e-3, 1e-5 and 1e-6, each against 1e-8
Vdd vdd 0 {vdd}
.include $ROOT/benches/bmr/dut.inc
.control
setplot const
let codes = 2^$trim_bits
compose tolerances values 1e-3 1e-5 1e-6 1e-8
let vc = vector(4 * codes) * 0
let rest = 0
let k = 0
let c = 0
let t = 0

while c < codes
  destroy all
  let rest = c
  let k = $trim_bits - 1
  while k >= 0
    if rest >= 2^k
      alter etrim$&k gain=1
      let rest = rest - 2^k
    else
      alter etrim$&k gain=0
    end
    let k = k - 1
  end
  let t = 0
  while t < 4
    let tol = tolerances[t]
    option reltol=$&tol
    op
    set oc_where = "at code $&c, reltol $&tol"
.include $ROOT/benches/bmr/op_check.inc
    let vc[t * codes + c] = v(vref)
    let t = t + 1
  end
  let c = c + 1
end

* Largest difference from reltol 1e-8 over every code, and the largest step
let diff = 0
let step = 0
let t = 0
while t < 3
  let diff = 0
  let c = 0
  while c < codes
    if abs(vc[t * codes + c] - vc[3 * codes + c]) > diff
      let diff = abs(vc[t * codes + c] - vc[3 * codes + c])
    end
    let c = c + 1
  end
  let diff_uv = diff * 1e6
  let tol = tolerances[t]
  echo "tolerance: reltol $&tol, largest difference from reltol 1e-8 over every code $&diff_uv uV"
  let t = t + 1
end
let c = 1
while c < codes
  if abs(vc[3 * codes + c] - vc[3 * codes + c - 1]) > step
    let step = abs(vc[3 * codes + c] - vc[3 * codes + c - 1])
  end
  let c = c + 1
end
let step_mv = step * 1000
print step_mv
.endc
.end
