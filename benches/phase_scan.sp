LADE phase scan of the two converter paths near zero input
* The input is shorted and init is closed, as during calibration. Path b starts
* at six phases against path a, and each run reads both rates from whole periods
* over a window far shorter than the beat period, so each difference is the
* instantaneous one at that phase and their spread is the phase pull.

.include ../circuits/lade_chan.spice
.include phase_pull.inc

.param code=31
.param ib_drop=0.02
.param t_skip=3u
.param periods=6
.csparam t_start={t_skip}
.csparam window_periods={periods}
.csparam pull_bound_khz={vdd < 1.7 ? pull_khz_ss_cold : (vdd > 1.9 ? pull_khz_ff_hot : pull_khz_tt)}

* resistive supply and separate returns for the two paths
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
csoc vdd 0 200p
rreta vssa 0 0.3
rretb vssb 0 0.3
rret vss 0 0.1

* references and bias currents
vref vrs 0 {vref}
rref vrs vref 1k
rrg vref vrgm 1k
iref vdd iref {iref}
iptat vdd iptat {iptat}

* electrode at rest through its source resistance
vel nel 0 {vref}
rel nel in 10k

* controls as the logic leaves them during calibration
vinit ninit 0 {vdd}
rinit ninit init 1k
vshort nshort 0 {vdd}
rshort nshort short 1k
vb5 n5 0 {vdd*floor(code/32)}
vb4 n4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 n3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 n2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 n1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 n0 0 {vdd*(code-2*floor(code/2))}
rb5 n5 d5 1k
rb4 n4 d4 1k
rb3 n3 d3 1k
rb2 n2 d2 1k
rb1 n1 d1 1k
rb0 n0 d0 1k

xchan in vref vrgm iref iptat init short d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb lade_chan_core

* logic input load
cpp pulse_p 0 5f
cpn pulse_n 0 5f

* Path a starts 0.02 V into its 0.25 V ramp and path b ib_drop into its own.
.ic v(xchan.xback.ia)={vdd-0.02} v(xchan.xback.ib)={vdd-ib_drop}
.option method=gear

* KLU solves this netlist about a fifth faster than the default solver.
.option klu

.control
save v(pulse_p) v(pulse_n)

* six starting phases of path b at code 31, then codes 15 and 47 at phase 3
* Phase 0 starts both paths at the same level, where they can fire together
* and lock for the whole window.
let runs = 8
let codes = vector(8)
let drops = vector(8)
let index = 0
while index < 6
  let codes[index] = 31
  let drops[index] = 0.02 + index*0.25/6
  let index = index + 1
end
let codes[6] = 15
let codes[7] = 47
let drops[6] = drops[3]
let drops[7] = drops[3]
let diff = vector(8)
let lag = vector(8)

* The first run allows 1.5 us a period, the others 5% over its slower path.
let period_bound = 1.5u
let last_rise = window_periods + 1

let index = 0
while index < runs
  let drop = drops[index]
  let c = codes[index]
  alterparam ib_drop = $&drop
  alterparam code = $&c
  reset
  let run_end = t_start + (window_periods + 1)*period_bound + 0.3u
  tran 5n $&run_end 0 5n

  * whole periods of each path from the first rise after the start-up
  meas tran tp_first when v(pulse_p)=0.9 rise=1 td=$&t_start
  meas tran tp_last when v(pulse_p)=0.9 rise=$&last_rise td=$&t_start
  meas tran tn_first when v(pulse_n)=0.9 rise=1 td=$&t_start
  meas tran tn_last when v(pulse_n)=0.9 rise=$&last_rise td=$&t_start
  let rate_p = window_periods/(tp_last - tp_first)
  let rate_n = window_periods/(tn_last - tn_first)
  let diff[index] = (rate_p - rate_n)/1e3
  let lag[index] = tn_first - tp_first
  if index eq 0
    let period_bound = 1.05/min(rate_p, rate_n)
  end
  let index = index + 1
end

* pull over phase
let highest = diff[0]
let lowest = diff[0]
let lag_high = lag[0]
let lag_low = lag[0]
foreach phase 0 1 2 3 4 5
  let value = diff[$phase]
  echo "diff_phase{$phase}_khz = $&value"
  if value > highest
    let highest = value
  end
  if value < lowest
    let lowest = value
  end
  if lag[$phase] > lag_high
    let lag_high = lag[$phase]
  end
  if lag[$phase] < lag_low
    let lag_low = lag[$phase]
  end
end

* The pull at codes 15 and 47 is about as large as at code 31, so the step is
* taken over 32 codes, where it is a small part of the difference.
let diff_code15_khz = diff[6]
let diff_code47_khz = diff[7]
let lock_khz = (highest - lowest)/2
let step_khz = abs(diff[7] - diff[6])/32
let lock_pct = 100*lock_khz/step_khz
let lag_spread = (lag_high - lag_low)/(period_bound/1.05)
echo "diff_code15_khz = $&diff_code15_khz"
echo "diff_code47_khz = $&diff_code47_khz"
echo "lock_khz = $&lock_khz"
echo "step_khz = $&step_khz"
echo "lag_spread_periods = $&lag_spread"
let pull_margin_khz = pull_bound_khz - lock_khz
echo "pull_margin_khz = $&pull_margin_khz"

* Starts that all landed at one phase would read no pull, so no figure then.
if lag_spread > 0.5
  echo "lock_pct = $&lock_pct"
else
  echo "the six starts of path b did not spread over the period"
end
.endc
.end
