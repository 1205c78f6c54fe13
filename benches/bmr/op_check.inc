* op_check.inc: the check of one op, included in a .control block right after it
* It restores the solver settings of benches/bmr/dut.inc after each retry.
* Its vectors live in the const plot, where every later op still sees them.
set oc_plot = $curplot
setplot const
let oc_try = 0
let oc_bad = 0
let oc_low = 0
let oc_v = 0
let oc_vdd = 0
let oc_i = 0
let oc_a = 0
let oc_half = 0
setplot $oc_plot
if $?oc_where eq 0
  set oc_where = "after the op"
end
if $?oc_stuck eq 0
  set oc_stuck = 0
end
if $?bmr_vss_nets eq 0
  echo "op_check: bmr_vss_nets is not set (the deck sets it, empty if no net is held at VSS)"
  quit 1
end
if $?bmr_equal_nets eq 0
  echo "op_check: bmr_equal_nets is not set (the deck sets it, empty if dc holds no two nets equal)"
  quit 1
end

* Retries
* An op is tried again when a node lies off the band, a net of bmr_vss_nets off VSS, the two
* nets of a pair of bmr_equal_nets more than 1 mV apart, or the supply current under 1 uA. The
* pairs catch an op that ngspice's own transient fallback left unsettled: VREF 32 mV under vg,
* which the filter cannot hold in dc, at ff_rh_27 and 5 C. A direct Newton step from the nodeset
* fails at some points and gmin stepping at others, each finding the other's operating point.
* Where both fail, ngspice ends with a transient of 10 us that can leave the start-up's x high,
* so the last retry runs 100 us. Its steps are 100 ns: steps of 1 us, after the tries before it,
* ended below VSS at code 115 of the fs_rh_m40 crossing. optran's supply ramp is not used:
* ngspice keeps it, and every later op sees 0 V. A low current alone skips that transient, and
* after three ops in a row that stayed under 1 uA it is no longer tried again at all: a core that
* cannot hold itself (the fault k_one) reads so at every code, and retrying each would make its
* trim bench cost minutes a corner.
while oc_try < 4
  let oc_bad = 0
  let oc_low = 0
  foreach oc_net $bmr_nets
    let oc_v = 1e30
    let oc_v = v($oc_net)
    if oc_v > v(vdd) + 0.05 or oc_v < -0.05
      let oc_bad = 1
    end
  end
  foreach oc_net $bmr_vss_nets
    let oc_v = 1e30
    let oc_v = v($oc_net)
    if abs(oc_v) > 0.05
      let oc_bad = 1
    end
  end
  let oc_half = 0
  foreach oc_net $bmr_equal_nets
    let oc_v = 1e30
    let oc_v = v($oc_net)
    if oc_half eq 1 and abs(oc_v - oc_a) > 1e-3
      let oc_bad = 1
    end
    let oc_a = oc_v
    let oc_half = 1 - oc_half
  end
  let oc_i = -i(vdd)
  if oc_i < 1e-6
    let oc_low = 1
  end
  if oc_bad eq 0 and oc_low eq 0
    break
  end
  if oc_bad eq 0 and oc_try eq 2
    break
  end
  if oc_bad eq 0 and $oc_stuck >= 3
    break
  end
  if oc_try eq 0
    option noopiter gminsteps=1
    op
    option noopiter=0 gminsteps=0
  end
  if oc_try eq 1
    option noopiter
    op
    option noopiter=0
  end
  if oc_try eq 2
    optran 0 0 0 100n 100u 0
    op
    optran 1 1 1 100n 10u 0
  end
  let oc_try = oc_try + 1
end

* Verdict
* A supply current still under 1 uA is the circuit's own state, and is kept; a node off its band
* never is.
let oc_i = -i(vdd)
if oc_i < 1e-6
  let oc_v = $oc_stuck + 1
  set oc_stuck = "$&oc_v"
else
  set oc_stuck = 0
end
let oc_vdd = 1e30
let oc_vdd = v(vdd)
if oc_vdd > 1e29
  echo "op_check: vdd not found $oc_where"
  quit 1
end
foreach oc_net $bmr_nets
  let oc_v = 1e30
  let oc_v = v($oc_net)
  if oc_v > 1e29
    echo "op_check: $oc_net not found $oc_where"
    quit 1
  end
  if oc_v < -0.05 or oc_v > oc_vdd + 0.05
    echo "op_check: $oc_net at $&oc_v V, outside -0.05 .. V(vdd) + 0.05 with V(vdd) $&oc_vdd V, $oc_where"
    quit 1
  end
end
foreach oc_net $bmr_vss_nets
  let oc_v = 1e30
  let oc_v = v($oc_net)
  if oc_v > 1e29
    echo "op_check: $oc_net not found $oc_where"
    quit 1
  end
  if abs(oc_v) > 0.05
    echo "op_check: $oc_net at $&oc_v V, more than 0.05 V from VSS, $oc_where"
    quit 1
  end
end
let oc_half = 0
foreach oc_net $bmr_equal_nets
  let oc_v = 1e30
  let oc_v = v($oc_net)
  if oc_v > 1e29
    echo "op_check: $oc_net not found $oc_where"
    quit 1
  end
  if oc_half eq 1 and abs(oc_v - oc_a) > 1e-3
    let oc_a = (oc_v - oc_a) * 1000
    echo "op_check: $oc_first and $oc_net $&oc_a mV apart, where dc holds them equal, $oc_where"
    quit 1
  end
  if oc_half eq 0
    set oc_first = $oc_net
  end
  let oc_a = oc_v
  let oc_half = 1 - oc_half
end
if oc_half eq 1
  echo "op_check: bmr_equal_nets holds an odd number of names"
  quit 1
end
unset oc_where
