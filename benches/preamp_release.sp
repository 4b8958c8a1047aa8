LADE preamplifier release with the electrode off vref during calibration

.include preamp_env.inc

* The -4 mV level is held about ten loop time constants, so its end is settled.
.param t_init = 2u
.param t_short = {t_init + 8u}
.param t_minus = {t_short + 30u}
.param t_end = {t_minus + 80u}
.csparam calibration_end = {t_init}
.csparam plus_end = {t_minus}
.csparam minus_end = {t_end}

* electrode at +4 mV through calibration, -4 mV 30 us after short opens
vsig sig vref pwl(0 4m {t_minus} 4m {t_minus + 1u} -4m)

* init and short from the logic's output stage, released in the logic's order.
* short opens 32 clocks of 250 ns after init, as in the channel build.
vinit ninit 0 pwl(0 {vdd} {t_init} {vdd} {t_init + 2n} 0)
rinit ninit init 1k
cinit init 0 10f
vshort nshort 0 pwl(0 {vdd} {t_short} {vdd} {t_short + 2n} 0)
rshort nshort short 1k
cshort short 0 10f

xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.save v(out) v(vref) v(in) v(xdut.plate)
.tran 10n {t_end}

.control
run
let reference = v(vref)[0]

* levels just before init opens
let calibration_probe = calibration_end - 100n
meas tran out_cal find v(out) at=$&calibration_probe
meas tran plate_cal find v(xdut.plate) at=$&calibration_probe
meas tran in_cal find v(in) at=$&calibration_probe
let out_cal_mv = 1000 * (out_cal - reference)
let plate_cal_uv = 1e6 * (plate_cal - reference)
let in_cal_mv = 1000 * (in_cal - reference)
echo "out_cal_mv = $&out_cal_mv"
echo "plate_cal_uv = $&plate_cal_uv"
echo "in_cal_mv = $&in_cal_mv"

* largest excursion about vref once init opens
let excursion = abs(v(out) - reference)
meas tran release_peak_v max excursion from=$&calibration_end to=$&minus_end
meas tran out_max max v(out) from=$&calibration_end to=$&minus_end
meas tran out_min min v(out) from=$&calibration_end to=$&minus_end
let out_high_v = out_max - reference
let out_low_v = out_min - reference
echo "release_peak_v = $&release_peak_v"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"

* Levels over the last 4 us at +4 mV and -4 mV, from the calibration level. With
* nothing of the electrode stored on C_A, -4 mV lands near the linear +0.4 V.
let plus_from = plus_end - 4u
let minus_from = minus_end - 4u
meas tran out_plus avg v(out) from=$&plus_from to=$&plus_end
meas tran out_minus avg v(out) from=$&minus_from to=$&minus_end
let plus_step_v = out_plus - out_cal
let minus_step_v = out_minus - out_cal
let minus_linear_pct = 100 * minus_step_v / (100 * 4m)
echo "plus_step_v = $&plus_step_v"
echo "minus_step_v = $&minus_step_v"
echo "minus_linear_pct = $&minus_linear_pct"
.endc
.end
