LADE preamplifier with init open and short asserted, electrode carrying a 4 mV, 10 Hz sine
* This is the state of the final calibration decisions. The deck runs once with
* the sine and once with the electrode at rest, and takes the 10 Hz component of
* the output over two whole periods from each. The output drifts after init
* opens in both runs alike, so their difference is what the sine moves. What
* remains is how closely the two drifts agree: ten times the sine gave about
* the same figure at tt.

.include preamp_env.inc

.param amplitude=4m
.param t_open=10u
.csparam window_start=51m
.csparam window_end=251m

vsig sig vref sin(0 {amplitude} 10)

* init opens from the calibration state, short stays asserted
vinit ninit 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 2n} 0)
rinit ninit init 1k
cinit init 0 10f
vshort nshort 0 {vdd}
rshort nshort short 1k
cshort short 0 10f

xdut in vref out vdd 0 iptat b_ota init short lade_preamp

* The figure is microvolts or less, so charge and voltage tolerances are
* tightened well below the defaults.
.options reltol=1e-5 vntol=1e-9 chgtol=1e-17

.control
save v(out) v(in) v(vref)
let omega = 2*pi*10
let span = window_end - window_start
let sine_part = vector(2)
let cosine_part = vector(2)
let in_part = vector(2)

* run 0 with the sine, run 1 at rest
foreach run 0 1
  if $run eq 1
    alterparam amplitude = 0
    reset
  end
  tran 20u $&window_end 0 100u

  * 10 Hz component through a Hann window, whose coherent gain is one half
  let hann = 0.5 - 0.5*cos(2*pi*(time - window_start)/span)
  meas tran out_mean avg v(out) from=$&window_start to=$&window_end
  let out_sine = (v(out) - out_mean)*hann*sin(omega*time)
  let out_cosine = (v(out) - out_mean)*hann*cos(omega*time)
  let in_sine = (v(in) - v(vref))*hann*sin(omega*time)
  meas tran out_sine_sum integ out_sine from=$&window_start to=$&window_end
  meas tran out_cosine_sum integ out_cosine from=$&window_start to=$&window_end
  meas tran in_sine_sum integ in_sine from=$&window_start to=$&window_end
  let sine_part[$run] = 4*out_sine_sum/span
  let cosine_part[$run] = 4*out_cosine_sum/span
  let in_part[$run] = 4*in_sine_sum/span
  if $run eq 1
    meas tran out_first find v(out) at=$&window_start
    meas tran out_last find v(out) at=$&window_end
  end
end

* the sine's share of the 10 Hz component
let sine_diff = sine_part[0] - sine_part[1]
let cosine_diff = cosine_part[0] - cosine_part[1]
let short_hold_mv = 1000*sqrt(sine_diff^2 + cosine_diff^2)
let electrode_mv = 1000*in_part[0]
let drift_mv = 1000*(out_last - out_first)
let rest_10hz_mv = 1000*sqrt(sine_part[1]^2 + cosine_part[1]^2)
echo "electrode_mv = $&electrode_mv"

* A sine that never reached the electrode would pass, so no figure then.
if abs(electrode_mv - 4) < 0.4
  echo "short_hold_mv = $&short_hold_mv"
else
  echo "the electrode does not carry the 4 mV sine"
end
echo "drift_mv = $&drift_mv"
echo "rest_10hz_mv = $&rest_10hz_mv"
.endc
.end
