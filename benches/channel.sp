LADE channel with the calibration logic acting, conversion gain after calibration
* While the logic calibrates, the electrode rests at vref and the bench holds
* the transconductor's reference 0.3 V low, far outside the trim range, so the
* search must walk the code up to 63. A swapped pulse pair walks it to 0
* instead. The offset is removed after done, and the rates are read from
* pulse periods at 0 mV, +4 mV and -4 mV, each level held 30 us (11 us at
* 0 mV) with the periods of its last 8 us. The logic runs its build
* with a 2 us settle, 7 us windows and 4 us waits, so done comes near 70 us.

.include ../circuits/lade_chan.spice
.include ../circuits/lade_logic.spice

* logic build with 7 us windows
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/lade_logic_chan.vvp"]

.param offset=-0.3
.param t_free=80u
.param t_plus=91u
.param t_minus=121u
.param t_end=151u
.csparam level_zero_end={t_plus}
.csparam level_plus_end={t_minus}
.csparam level_minus_end={t_end}

* resistive supply and separate returns for the two paths
* Bond-wire inductance made this bench several times slower. It is the
* question of pathdrift alone.
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
csoc vdd 0 200p
rreta vssa 0 0.3
rretb vssb 0 0.3
rret vss 0 0.1

* references and bias currents
vref vrs 0 {vref}
rref vrs vref 1k
vrg nrg 0 pwl(0 {vref+offset} {t_free} {vref+offset} {t_free+1u} {vref})
rrg nrg vrgm 1k
iref vdd iref {iref}
iptat vdd iptat {iptat}

* electrode: at rest through calibration, then +4 mV and -4 mV
vel nel 0 pwl(0 {vref} {t_plus} {vref} {t_plus+1u} {vref+4m} {t_minus} {vref+4m} {t_minus+1u} {vref-4m})
rel nel in 10k

* clock and reset through a source resistance, into the logic's input load
* The clock stops after 315 periods (78.7 us), once the logic has gated its own
* clock after done, because each clock edge costs the transient time steps.
vclk nclk 0 pulse(0 {vdd} 100n 2n 2n 123n 250n 315)
rclk nclk clk 200
cclk clk 0 5f
vrst nrst 0 pwl(0 0 1u 0 1.002u {vdd})
rrst nrst rst_n 200
crst rst_n 0 5f

xchan in vref vrgm iref iptat clk rst_n pulse_p pulse_n done vdd vss vssa vssb lade_chan

* distinct start levels, so the .op's balanced state is left at once
.ic v(xchan.xcore.xback.ia)={vdd-0.02} v(xchan.xcore.xback.ib)={vdd-0.2}
.option method=gear

* KLU solves this netlist about a fifth faster than the default solver.
.option klu

.control
save v(pulse_p) v(pulse_n) v(done) v(vref) v(xchan.init) v(xchan.short) v(xchan.xcore.amp)
save v(xchan.d5) v(xchan.d4) v(xchan.d3) v(xchan.d2) v(xchan.d1) v(xchan.d0)
let t_stop = level_minus_end + 1.5u
tran 5n $&t_stop 0 5n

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

* code after every window, read every 0.5 us until done
let last_code = 32
let when = 2u
while when < done_rise
  meas tran code_now find code at=$&when
  if code_now ne last_code
    let when_us = when*1e6
    echo "code $&code_now from $&when_us us"
    let last_code = code_now
  end
  let when = when + 0.5u
end
meas tran cal_code find code at=$&level_minus_end
echo "cal_code = $&cal_code"

* trajectory for the datasheet plot
wrdata channel_trajectory.txt code v(xchan.xcore.amp) v(done) v(xchan.init) v(xchan.short)

* rates from whole pulse periods in the last 8 us of each level
let level_end = vector(3)
let level_end[0] = level_zero_end
let level_end[1] = level_plus_end
let level_end[2] = level_minus_end
foreach level 0 1 2
  let window_end = level_end[$level]
  let window_start = window_end - 8u
  foreach path pulse_p pulse_n
    let t_first = 1
    meas tran t_first when v($path)=0.9 rise=1 td=$&window_start
    let periods = 0
    let t_last = t_first
    let next = 2
    while next < 40
      let t_next = 1
      meas tran t_next when v($path)=0.9 rise=$&next td=$&window_start
      if t_next > window_end
        break
      end
      let t_last = t_next
      let periods = next - 1
      let next = next + 1
    end
    let rate_{$path}_{$level} = periods/(t_last - t_first)
  end
end
let diff_zero = rate_pulse_p_0 - rate_pulse_n_0
let diff_plus = rate_pulse_p_1 - rate_pulse_n_1
let diff_minus = rate_pulse_p_2 - rate_pulse_n_2
let diff_zero_khz = diff_zero/1e3
let diff_plus_khz = diff_plus/1e3
let diff_minus_khz = diff_minus/1e3
echo "diff_zero_khz = $&diff_zero_khz"
echo "diff_plus_khz = $&diff_plus_khz"
echo "diff_minus_khz = $&diff_minus_khz"

* gain from the +/-4 mV pair; the zero is that of code 63, not a residual
let gain_hz_per_uv = (diff_plus - diff_minus)/8000
let zero_gm_mv = -diff_zero/gain_hz_per_uv*100/1000
echo "gain_hz_per_uv = $&gain_hz_per_uv"
echo "zero_gm_mv = $&zero_gm_mv"

* output excursion about vref after done
meas tran amp_high max v(xchan.xcore.amp) from=$&done_rise to=$&level_minus_end
meas tran amp_low min v(xchan.xcore.amp) from=$&done_rise to=$&level_minus_end
meas tran vref_level avg v(vref) from=$&done_rise to=$&level_minus_end
let amp_peak_v = amp_high - vref_level
if vref_level - amp_low > amp_peak_v
  let amp_peak_v = vref_level - amp_low
end
echo "amp_peak_v = $&amp_peak_v"
.endc
.end
