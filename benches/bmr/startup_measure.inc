* startup_measure.inc: t_settle_us and i_end_ua from the startup bench's transient
.control
let su_x = 0
let su_x = su_vop
if su_x le 0
  echo "startup: no band centre (su_vop) above 0 V"
  quit 1
end
let su_x = 0
let su_x = su_tramp
if su_x le 0
  echo "startup: no ramp time (su_tramp) above 0 s"
  quit 1
end
let su_v = 1e30
let su_v = v(vref)
if vecmax(su_v) > 1e29
  echo "startup: vref not found after the transient"
  quit 1
end
let su_s = 1e30
let su_s = v(vdd)
if vecmax(su_s) > 1e29
  echo "startup: vdd not found after the transient"
  quit 1
end
let su_i = 1e30
let su_i = -i(vdd)
if vecmax(su_i) > 1e29
  echo "startup: the supply's current i(vdd) not found after the transient"
  quit 1
end
let su_n = length(su_v)
let su_end = su_n - 1
foreach su_net $bmr_nets
  let su_w = 1e30
  let su_w = v($su_net)
  if vecmax(su_w) > 1e29
    echo "startup: $su_net not found after the transient"
    quit 1
  end
  let su_lo = vecmin(su_w)
  let su_hi = vecmax(su_w - su_s)
  if su_lo < -0.05 or su_hi > 0.05
    echo "startup: $su_net reaches $&su_lo V, or V(vdd) + $&su_hi V, in the run, outside -0.05 .. V(vdd) + 0.05"
    quit 1
  end
end
* su_out[i] is 1 for a sample outside the band; su_back[i] is 1 for a sample whose
* predecessor lies outside (the first, and a run of one sample, have none).
let su_out = abs(su_v - su_vop) gt 0.01 * su_vop
let su_last = su_out[su_end] * time[su_end]
if su_n > 1
  let su_prev = su_out[0, su_end - 1]
  let su_next = time[1, su_end]
  if vecmax(su_next * su_prev) > su_last
    let su_last = vecmax(su_next * su_prev)
  end
end
let t_settle_us = (su_last - su_tramp) * 1e6
if t_settle_us < 0
  let t_settle_us = 0
end
let i_end_ua = su_i[su_end] * 1e6
echo "startup: Vop $&su_vop V, back inside the band at $&su_last s, ramp $&su_tramp s"
print t_settle_us
print i_end_ua
.endc
