LADE channel with the calibration logic acting, gain and zero after calibration
* The bench puts a known 15 mV offset on the transconductor's reference and
* holds the electrode at +4 mV while the logic calibrates with the input
* shorted. After done it measures both rates at +4 mV, steps the electrode to
* -4 mV and measures again. Rates come from pulse times, so they carry no
* counting error. The logic runs its short build (64-clock settle, 17.5 us
* windows), so done comes at about 185 us.

.include ../circuits/lade_chan.spice
.include ../circuits/lade_logic.spice

.param offset=15m
.param t_swap=216u

* supply through bond wires, separate returns for the two paths
vsup vsup 0 {vdd}
rsup vsup vsl 0.5
lsup vsl vdd 3n
csoc vdd 0 200p
lreta vssa 0 3n
lretb vssb 0 3n
lret vss 0 1n

* references and bias currents
vref vrs 0 {vref}
rref vrs vref 1k
vrg nrg 0 {vref+offset}
rrg nrg vrgm 1k
iref vdd iref {iref}
iptat vdd iptat {iptat}

* electrode: +4 mV through calibration and the first window, then -4 mV
vel nel 0 pwl(0 {vref+4m} {t_swap} {vref+4m} {t_swap+1u} {vref-4m})
rel nel in 10k

* clock and reset through a source resistance, into the logic's input load
vclk nclk 0 pulse(0 {vdd} 100n 2n 2n 123n 250n)
rclk nclk clk 200
cclk clk 0 5f
vrst nrst 0 pwl(0 0 1u 0 1.002u {vdd})
rrst nrst rst_n 200
crst rst_n 0 5f

xchan in vref vrgm iref iptat clk rst_n pulse_p pulse_n done vdd vss vssa vssb lade_chan

* distinct start levels, so the .op's balanced state is left at once
.ic v(xchan.xcore.ia)=1.8 v(xchan.xcore.ib)=1.6
.option method=gear

.control
save v(pulse_p) v(pulse_n) v(done) v(vref) v(xchan.init) v(xchan.short) v(xchan.xcore.amp)
save v(xchan.d5) v(xchan.d4) v(xchan.d3) v(xchan.d2) v(xchan.d1) v(xchan.d0)
tran 5n 260u 0 5n

* the logic acting
let code = (v(xchan.d5) gt 0.9)*32 + (v(xchan.d4) gt 0.9)*16 + (v(xchan.d3) gt 0.9)*8
let code = code + (v(xchan.d2) gt 0.9)*4 + (v(xchan.d1) gt 0.9)*2 + (v(xchan.d0) gt 0.9)
meas tran init_off when v(xchan.init)=0.9 fall=1
meas tran short_off when v(xchan.short)=0.9 fall=1
meas tran done_rise when v(done)=0.9 rise=1
let init_off_us = init_off*1e6
let short_off_us = short_off*1e6
let done_us = done_rise*1e6
echo "init_off_us = $&init_off_us"
echo "short_off_us = $&short_off_us"
echo "done_us = $&done_us"
let sample = 0
while sample < 8
  let when = 20u + sample*19.2u
  meas tran code_now find code at=$&when
  let when_us = when*1e6
  echo "search code $&code_now at $&when_us us"
  let sample = sample + 1
end
meas tran cal_code find code at=258u

* trajectory for the datasheet plot
wrdata channel_trajectory.txt code v(xchan.xcore.amp) v(done) v(xchan.init) v(xchan.short)
echo "cal_code = $&cal_code"

* rates at +4 mV and -4 mV
meas tran tp1 when v(pulse_p)=0.9 rise=1 td=197u
meas tran tp2 when v(pulse_p)=0.9 rise=11 td=197u
meas tran tn1 when v(pulse_n)=0.9 rise=1 td=197u
meas tran tn2 when v(pulse_n)=0.9 rise=11 td=197u
let diff_plus = 10/(tp2-tp1) - 10/(tn2-tn1)
meas tran tp3 when v(pulse_p)=0.9 rise=1 td=242u
meas tran tp4 when v(pulse_p)=0.9 rise=11 td=242u
meas tran tn3 when v(pulse_n)=0.9 rise=1 td=242u
meas tran tn4 when v(pulse_n)=0.9 rise=11 td=242u
let diff_minus = 10/(tp4-tp3) - 10/(tn4-tn3)
let gain_hz_per_uv = (diff_plus - diff_minus)/8000
let zero_uv = -(diff_plus + diff_minus)/2/gain_hz_per_uv
let zero_mv = zero_uv*100/1000
let plus_end_us = tp2*1e6
if tn2 > tp2
  let plus_end_us = tn2*1e6
end
echo "gain_hz_per_uv = $&gain_hz_per_uv"
echo "zero_mv = $&zero_mv"
echo "plus_window_end_us = $&plus_end_us"

* output excursion after done
meas tran amp_high max v(xchan.xcore.amp) from=197u to=258u
meas tran amp_low min v(xchan.xcore.amp) from=197u to=258u
meas tran vref_level avg v(vref) from=197u to=258u
let amp_peak_v = amp_high - vref_level
if vref_level - amp_low > amp_peak_v
  let amp_peak_v = vref_level - amp_low
end
echo "amp_peak_v = $&amp_peak_v"
.endc
.end
