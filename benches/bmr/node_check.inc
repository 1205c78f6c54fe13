* node_check.inc: after a deck's own op, voids the run (quit 1) when a node of $bmr_nets lies
* below -50 mV or above V(vdd) + 50 mV, or cannot be read (design review R17: a non-physical
* solution is never counted). An op outside that band is first run once more with gmin stepping
* first (benches/bmr/dut.inc says why), then once more by source stepping alone. Include it right after the .control block whose last
* analysis was that op; the deck sets bmr_nets first, as for trim_search.inc, whose own ops it
* checks itself.
.control
let nc_bad = 0
foreach nc_net $bmr_nets
  let nc_v = 1e30
  let nc_v = v($nc_net)
  if nc_v > v(vdd) + 0.05 or nc_v < -0.05
    let nc_bad = 1
  end
end
if nc_bad > 0
  option noopiter
  op
  option noopiter=0
end
* Still outside: once more by source stepping alone, as the search does (trim_search.inc).
let nc_bad = 0
foreach nc_net $bmr_nets
  let nc_v = 1e30
  let nc_v = v($nc_net)
  if nc_v > v(vdd) + 0.05 or nc_v < -0.05
    let nc_bad = 1
  end
end
if nc_bad > 0
  option noopiter gminsteps=0
  op
  option noopiter=0 gminsteps=1
end
let nc_vdd = 1e30
let nc_vdd = v(vdd)
if nc_vdd > 1e29
  echo "node_check: vdd not found after the op"
  quit 1
end
foreach nc_net $bmr_nets
  let nc_v = 1e30
  let nc_v = v($nc_net)
  if nc_v > 1e29
    echo "node_check: $nc_net not found after the op"
    quit 1
  end
  if nc_v < -0.05 or nc_v > nc_vdd + 0.05
    echo "node_check: $nc_net at $&nc_v V, outside -0.05 .. V(vdd) + 0.05 with V(vdd) $&nc_vdd V"
    quit 1
  end
end
.endc
