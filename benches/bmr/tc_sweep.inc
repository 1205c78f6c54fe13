* tc_sweep.inc: the temperature sweep of the tc bench (benches/bmr/tc.sp), after the trim search
* has kept a code at 27 C. It holds the sources at that code and runs an op at each temperature
* from -40 to 125 C in steps of 5 C (34 ops), then prints
*   tc_ppm = (max - min) / (Vref(27 C) x 165 C) x 1e6, in ppm/C
* over those ops and the search's trimmed Vref at 27 C, read from trim_vref in the const plot.
* Each op is checked as node_check.inc checks one (design review R17): with a node of bmr_nets
* outside -50 mV .. V(vdd) + 50 mV the op is run once more with gmin stepping first, then by
* source stepping alone; still outside, or a node that cannot be read, voids the run (a line `tc: ...`, then quit 1). So
* does a missing trim_vref or vref.
* An op a temperature, not a dc sweep of it: a sweep's step from -35 to -40 C, continued from
* the last point, left the core on a non-physical solution at ss_rh_27 (pc at 2e8 V, where
* res_xhigh_po's body resistance turns negative), and a sweep has no such retry.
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
let tc_bad = 0
let tc_x = 0
let tc_vdd = 0
repeat 34
  option temp = $&tc_t
  op
  let tc_bad = 0
  foreach tc_net $bmr_nets
    let tc_x = 1e30
    let tc_x = v($tc_net)
    if tc_x > v(vdd) + 0.05 or tc_x < -0.05
      let tc_bad = 1
    end
  end
  if tc_bad > 0
    option noopiter
    op
    option noopiter=0
  end
  * Still outside: once more by source stepping alone, as the search does (trim_search.inc).
  let tc_bad = 0
  foreach tc_net $bmr_nets
    let tc_x = 1e30
    let tc_x = v($tc_net)
    if tc_x > v(vdd) + 0.05 or tc_x < -0.05
      let tc_bad = 1
    end
  end
  if tc_bad > 0
    option noopiter gminsteps=0
    op
    option noopiter=0 gminsteps=1
  end
  let tc_vdd = v(vdd)
  foreach tc_net $bmr_nets
    let tc_x = 1e30
    let tc_x = v($tc_net)
    if tc_x > 1e29
      echo "tc: $tc_net not found after the op at $&tc_t C"
      quit 1
    end
    if tc_x < -0.05 or tc_x > tc_vdd + 0.05
      echo "tc: $tc_net at $&tc_x V at $&tc_t C, outside -0.05 .. V(vdd) + 0.05 with V(vdd) $&tc_vdd V"
      quit 1
    end
  end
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
