* tc_sweep.inc: the tc bench's sweep, an op every 5 C from -40 to 125 C at the trimmed code
* An op a temperature, not a dc sweep of it: a sweep continued from the last point left the core
* on a non-physical solution at ss_rh_27, and a sweep has no retry.
.control
setplot const
let tc_v27 = 1e30
let tc_v27 = trim_vref
if tc_v27 > 1e29
  echo "tc: no trimmed Vref (trim_vref) in the const plot"
  quit 1
end
let tc_max = tc_v27
let tc_min = tc_v27
let tc_t = -40
let tc_x = 0
repeat 34
  option temp = $&tc_t
  op
  set oc_where = "at $&tc_t degrees"
.include $ROOT/benches/bmr/op_check.inc
  let tc_x = 1e30
  let tc_x = v(vref)
  if tc_x > 1e29
    echo "tc: vref not found after the op at $&tc_t C"
    quit 1
  end
  if tc_x > tc_max
    let tc_max = tc_x
  end
  if tc_x < tc_min
    let tc_min = tc_x
  end
  let tc_t = tc_t + 5
end
let tc_ppm = (tc_max - tc_min) / (tc_v27 * 165) * 1e6
echo "tc: Vref $&tc_v27 V at 27 C, from $&tc_min to $&tc_max V over -40 to 125 C"
print tc_ppm
.endc
