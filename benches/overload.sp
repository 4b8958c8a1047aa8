LADE preamplifier recovery after a 20 mV, 100 ms electrode pulse

.include preamp_env.inc

* pulse of 20 mV at the electrode, 10 us edges, then 10 s of recovery
.param polarity = 1
.param t_start = 2m
.param t_edge = 10u
.param t_pulse = 100m
.param t_after = 10
.param t_step = 1m
.csparam pulse_start = {t_start}
.csparam pulse_end = {t_start + t_pulse + t_edge}
.csparam run_end = {t_start + t_pulse + 2 * t_edge + t_after}
.csparam max_step = {t_step}
vsig sig vref pwl(0 0 {t_start} 0 {t_start + t_edge} {20m * polarity}
+ {t_start + t_pulse} {20m * polarity} {t_start + t_pulse + t_edge} 0)

* init and short open, as after calibration
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.save v(out) v(vref) v(xdut.x)
* The recovery runs on femtoamps into 1 pF for seconds, so charge and voltage
* tolerances are tightened well below the defaults.
.options reltol=1e-5 vntol=1e-8 chgtol=1e-17

.control
foreach polarity 1 -1
  set sign = pos
  if $polarity < 0
    set sign = neg
    alterparam polarity = -1
    reset
  end
  tran 10u $&run_end 0 $&max_step
  let before_probe = pulse_start - 10u
  meas tran rest find v(out) at=$&before_probe
  meas tran x_rest find v(xdut.x) at=$&before_probe
  meas tran x_peak max v(xdut.x) from=$&pulse_start to=$&pulse_end
  meas tran x_low min v(xdut.x) from=$&pulse_start to=$&pulse_end
  let x_move_mv = 1000 * max(abs(x_peak - x_rest), abs(x_low - x_rest))
  echo "overload_{$sign}_x_move_mv = $&x_move_mv"

  * charge that the element moves into x while the OTA is saturated
  let held_start = pulse_start + 1m
  let held_end = pulse_end - 20u
  meas tran x_held_start find v(xdut.x) at=$&held_start
  meas tran x_held_end find v(xdut.x) at=$&held_end
  let x_drift_mv = 1000 * (x_held_end - x_held_start)
  echo "overload_{$sign}_x_drift_mv = $&x_drift_mv"

  let after_probe = pulse_end + 1m
  meas tran out_after find v(out) at=$&after_probe
  let out_after_v = out_after - rest
  echo "overload_{$sign}_out_after_v = $&out_after_v"

  * Walk back from the end to the last sample outside each band and
  * interpolate the crossing. Times count from the end of the pulse.
  let times = time
  let last = length(times) - 1
  let band = abs(v(out) - v(vref)) - 0.4
  let settle = abs(v(out) - rest) - 1m
  foreach kind band settle
    let deviation = $kind
    let index = last
    while (index > 0) & (times[index] > pulse_end) & (deviation[index] <= 0)
      let index = index - 1
    end
    if deviation[last] > 0
      echo "overload_{$sign}_{$kind}_returned = 0"
    else
      let previous = deviation[index]
      let next = deviation[index + 1]
      let crossing = times[index] + (times[index + 1] - times[index]) * previous / (previous - next)
      let recovery_ms = 1000 * (crossing - pulse_end)
      if deviation[index] <= 0
        let recovery_ms = 0
      end
      echo "overload_{$sign}_{$kind}_returned = 1"
      echo "overload_{$sign}_{$kind}_ms = $&recovery_ms"
    end
  end

  * distance from the rest level at the end, and its slope over the last 100 ms
  let end_probe = run_end - 100m
  meas tran out_probe find v(out) at=$&end_probe
  let distance_mv = 1000 * (v(out)[last] - rest)
  let slope_mv_per_s = 1000 * (v(out)[last] - out_probe) / (times[last] - end_probe)
  let x_distance_mv = 1000 * (v(xdut.x)[last] - x_rest)
  echo "overload_{$sign}_end_mv = $&distance_mv"
  echo "overload_{$sign}_slope_mv_per_s = $&slope_mv_per_s"
  echo "overload_{$sign}_x_end_mv = $&x_distance_mv"
end
.endc
.end
