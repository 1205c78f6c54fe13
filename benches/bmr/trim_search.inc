* trim_search.inc: nearest-code trim search, shared by the bmr benches (docs/bmr.md)
.control
* Each op makes a new plot; vectors made in the const plot stay visible from all of them.
setplot const

* ---- Input.
if $?trim_bits eq 0
  echo "trim_search: trim_bits is not set (the deck sets it before the include)"
  quit 1
end
* One word: ngspice would read a list ( 7 8 ) as 7.
let ts_n = 0
foreach ts_word $trim_bits
  let ts_n = ts_n + 1
end
let ts_bits = 0
if ts_n eq 1
  let ts_bits = $trim_bits
end
if ts_bits < 1 or ts_bits > 10 or ts_bits ne floor(ts_bits)
  echo trim_search: trim_bits is $trim_bits but must be a whole number from 1 to 10
  quit 1
end
if $?bmr_nets eq 0
  echo "trim_search: bmr_nets is not set (the deck sets it before the include)"
  quit 1
end
let ts_n = 0
foreach ts_net $bmr_nets
  let ts_n = ts_n + 1
end
if ts_n eq 0
  echo "trim_search: bmr_nets is empty"
  quit 1
end
* One source a bit. (A source past the last bit is not probed: the probe of a missing device
* prints an ngspice error, which voids a run under signoff.)
let ts_k = 0
while ts_k < ts_bits
  let ts_g = -1
  let ts_g = @etrim{$&ts_k}[gain]
  if ts_g < 0
    echo "trim_search: no source etrim$&ts_k for trim bit $&ts_k"
    quit 1
  end
  let ts_k = ts_k + 1
end
* The supply to trim at: the specification trims at 1.8 V whatever the corner's supply.
if $?trim_vdd eq 0
  echo "trim_search: trim_vdd is not set (the deck sets it before the include)"
  quit 1
end
let ts_n = 0
foreach ts_word $trim_vdd
  let ts_n = ts_n + 1
end
let ts_trim_vdd = 0
if ts_n eq 1
  let ts_trim_vdd = $trim_vdd
end
if ts_trim_vdd <= 0 or ts_trim_vdd > 5
  echo trim_search: trim_vdd is $trim_vdd but must be a supply in volts, above 0 and at most 5
  quit 1
end
* The corner's own supply, restored for the last op at the kept code
let ts_supply = @vdd[dc]
alter vdd dc=$&ts_trim_vdd

* ---- State. The results are made here, in the const plot; later lets update them there.
let ts_top = 2^ts_bits - 1
let ts_mid = 2^(ts_bits - 1)
* Vref at each code, and whether that code has been run.
let ts_v = vector(ts_top + 1) * 0
let ts_seen = vector(ts_top + 1) * 0
* Phases: 0 code 0, 1 middle code, 6 top code, 2 interpolation, 3 window, 4 final op, 5 done.
let ts_phase = 0
let ts_was = 0
let ts_code = 0
let ts_vout = 0
let ts_vt = 0
let ts_v0 = 0
let ts_vtop = 0
let ts_vmid = 0
let ts_range = 0
let ts_sense = 0
let ts_min = 0
let ts_max = 0
let ts_below = 0
let ts_above = 0
let ts_side = 0
let ts_last = 0
let ts_same = 0
let ts_frac = 0
let ts_c = 0
let ts_w = 0
let ts_lo = 0
let ts_hi = 0
let ts_from = 0
let ts_to = 0
let ts_i = 0
let ts_mono = 0
let ts_best = 0
let ts_err = 0
let ts_rest = 0
let ts_vdd = 0
let ts_vv = 0
let trim_code = 0
let trim_vref = 0
let trim_err_mv = 0
* ---- The search: one op a pass, at most 3 + 3 x 10 + 2 x 4 + 1 = 42 (code 0, the middle and
* top codes, interpolation, window, final).
repeat 42
  * Only the const plot is kept from one pass to the next; each op's plot slows every later one.
  destroy all
  if ts_phase eq 4
    alter vdd dc=$&ts_supply
  end
  * Sources at ts_code, MSB first: gain 1 (on vdd) for a high bit, 0 (on VSS) for a low one.
  let ts_rest = ts_code
  let ts_k = ts_bits - 1
  while ts_k >= 0
    if ts_rest >= 2^ts_k
      alter etrim$&ts_k gain=1
      let ts_rest = ts_rest - 2^ts_k
    else
      alter etrim$&ts_k gain=0
    end
    let ts_k = ts_k - 1
  end
  op
  set oc_where = "at code $&ts_code"
.include $ROOT/benches/bmr/op_check.inc

  let ts_vout = 1e30
  let ts_vout = v(vref)
  if ts_vout > 1e29
    echo "trim_search: no node vref after the op at code $&ts_code"
    quit 1
  end
  let ts_v[ts_code] = ts_vout
  let ts_seen[ts_code] = 1
  let ts_was = ts_phase

  if ts_was eq 0
    let ts_vt = 1e30
    let ts_vt = v(vtgt)
    if ts_vt > 1e29
      echo "trim_search: no node vtgt (the deck defines VTGT vtgt 0 {vtarget})"
      quit 1
    end
    let ts_v0 = ts_vout
    let ts_code = ts_mid
    let ts_phase = 1
  end

  let ts_range = 0
  if ts_was eq 1
    let ts_vmid = ts_vout
    if ts_vmid eq ts_v0
      echo "trim_search: vref is $&ts_v0 V at code 0 and at code $&ts_mid, no sense to search in"
      quit 1
    end
    let ts_sense = 1
    if ts_vmid < ts_v0
      let ts_sense = -1
    end
    * The top code only where the target lies past the middle code or short of code 0
    if ts_sense * (ts_v0 - ts_vt) <= 0 and ts_sense * (ts_vmid - ts_vt) > 0
      let ts_below = 0
      let ts_above = ts_mid
      let ts_phase = 2
    else
      if ts_mid eq ts_top
        let ts_vtop = ts_vmid
        let ts_range = 1
      else
        let ts_code = ts_top
        let ts_phase = 6
      end
    end
  end

  if ts_was eq 6
    let ts_vtop = ts_vout
    let ts_range = 1
  end

  if ts_range eq 1
    if ts_vtop eq ts_v0
      echo "trim_search: vref is $&ts_v0 V at code 0 and at code $&ts_top, no sense to search in"
      quit 1
    end
    let ts_sense = 1
    let ts_min = ts_v0
    let ts_max = ts_vtop
    if ts_vtop < ts_v0
      let ts_sense = -1
      let ts_min = ts_vtop
      let ts_max = ts_v0
    end
    if ts_vt < ts_min or ts_vt > ts_max
      * Out of reach: the end code nearest the target.
      let ts_code = 0
      if abs(ts_vtop - ts_vt) < abs(ts_v0 - ts_vt)
        let ts_code = ts_top
      end
      echo "trim_search: target $&ts_vt V outside the range $&ts_min .. $&ts_max; code $&ts_code at the end"
      let ts_phase = 4
    else
      let ts_below = 0
      let ts_above = ts_top
      if ts_seen[ts_mid] eq 1 and ts_sense * (ts_v[ts_mid] - ts_vt) <= 0
        let ts_below = ts_mid
      end
      if ts_seen[ts_mid] eq 1 and ts_sense * (ts_v[ts_mid] - ts_vt) > 0
        let ts_above = ts_mid
      end
      let ts_phase = 2
    end
  end

  if ts_was eq 2
    * A code stays below the target unless its output passed it in the code's sense.
    let ts_side = 1
    if ts_sense * (ts_vout - ts_vt) <= 0
      let ts_side = -1
      let ts_below = ts_code
    else
      let ts_above = ts_code
    end
    if ts_side eq ts_last
      let ts_same = ts_same + 1
    else
      let ts_same = 1
    end
    let ts_last = ts_side
  end

  if ts_phase eq 2
    * The next code between ts_below and ts_above, read off the line through their outputs. Two
    * in a row on one side halve the interval instead, so a bent ladder costs at most three ops
    * a bit.
    if ts_above - ts_below <= 1
      let ts_c = ts_below
      let ts_w = 1
      let ts_phase = 3
    else
      if ts_same >= 2
        let ts_code = floor((ts_below + ts_above) / 2)
        let ts_same = 0
      else
        let ts_frac = (ts_vt - ts_v[ts_below]) / (ts_v[ts_above] - ts_v[ts_below])
        let ts_code = ts_below + floor(ts_frac * (ts_above - ts_below) + 0.5)
      end
      if ts_code <= ts_below
        let ts_code = ts_below + 1
      end
      if ts_code >= ts_above
        let ts_code = ts_above - 1
      end
    end
  end

  if ts_was eq 4
    let trim_code = ts_code
    let trim_vref = ts_vout
    let trim_err_mv = (ts_vout - ts_vt) * 1000
    let ts_phase = 5
    break
  end

  if ts_phase eq 3
    * The window ts_c - ts_w .. ts_c + ts_w within 0 .. top: run a code of it not run yet, or,
    * with all run, widen it while a step goes against the sense (at most 4 codes a side), else
    * keep its nearest code. At most 4 passes here; 5 bounds them.
    repeat 5
      let ts_lo = ts_c - ts_w
      let ts_hi = ts_c + ts_w
      let ts_from = ts_lo
      if ts_lo < 0
        let ts_from = 0
      end
      let ts_to = ts_hi
      if ts_hi > ts_top
        let ts_to = ts_top
      end
      if ts_seen[ts_from] eq 0
        let ts_code = ts_from
        break
      end
      if ts_seen[ts_to] eq 0
        let ts_code = ts_to
        break
      end
      let ts_mono = 1
      let ts_i = ts_from
      while ts_i < ts_to
        if ts_sense * (ts_v[ts_i + 1] - ts_v[ts_i]) <= 0
          let ts_mono = 0
        end
        let ts_i = ts_i + 1
      end
      if ts_mono eq 1 or ts_w >= 4
        * Least |Vref - target|; from the lowest code up, so a tie keeps the lower code.
        let ts_best = ts_from
        let ts_err = abs(ts_v[ts_from] - ts_vt)
        let ts_i = ts_from + 1
        while ts_i <= ts_to
          if abs(ts_v[ts_i] - ts_vt) < ts_err
            let ts_best = ts_i
            let ts_err = abs(ts_v[ts_i] - ts_vt)
          end
          let ts_i = ts_i + 1
        end
        let ts_code = ts_best
        let ts_phase = 4
        break
      end
      let ts_w = ts_w + 1
    end
  end
end
if ts_phase ne 5
  echo "trim_search: no result after 42 ops, in phase $&ts_phase"
  quit 1
end
echo "trim_search: code $&trim_code, vref $&trim_vref, error $&trim_err_mv mV"
.endc
