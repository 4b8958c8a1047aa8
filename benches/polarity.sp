LADE channel core in calibration: rate difference against trim code
* The core sits as the logic holds it during calibration (init and short
* asserted, electrode at rest) and the bench sets codes 48 and then 15. Code 48
* must speed pulse_p against pulse_n and code 15 must slow it, because the
* search raises the code when pulse_n runs faster. A swapped pulse pair flips
* the sign, and so does a reversed trim bus (48 reads as 3, 15 as 60).

.include ../circuits/lade_chan.spice

.param t_switch=9u
.param t_end=18u
.csparam first_end={t_switch}
.csparam second_end={t_end}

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

* electrode at rest
rel vref in 10k

* init, short and the trim bus as the logic drives them
* code 48 (110000) until t_switch, then code 15 (001111)
vinit ninit 0 {vdd}
rinit ninit init 1k
vshort nshort 0 {vdd}
rshort nshort short 1k
vd5 nd5 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+2n} 0)
vd4 nd4 0 pwl(0 {vdd} {t_switch} {vdd} {t_switch+2n} 0)
vd3 nd3 0 pwl(0 0 {t_switch} 0 {t_switch+2n} {vdd})
vd2 nd2 0 pwl(0 0 {t_switch} 0 {t_switch+2n} {vdd})
vd1 nd1 0 pwl(0 0 {t_switch} 0 {t_switch+2n} {vdd})
vd0 nd0 0 pwl(0 0 {t_switch} 0 {t_switch+2n} {vdd})
rd5 nd5 d5 1k
rd4 nd4 d4 1k
rd3 nd3 d3 1k
rd2 nd2 d2 1k
rd1 nd1 d1 1k
rd0 nd0 d0 1k

xcore in vref vrgm iref iptat init short d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb lade_chan_core

* the logic's input load on the pulse lines
cpp pulse_p 0 5f
cpn pulse_n 0 5f

* distinct start levels, so the .op's balanced state is left at once
.ic v(xcore.xback.ia)={vdd-0.02} v(xcore.xback.ib)={vdd-0.2}
.option method=gear
.option klu

.control
save v(pulse_p) v(pulse_n)
let t_stop = second_end + 1.5u
tran 5n $&t_stop 0 5n

* rates from whole pulse periods in the last 5 us before each end
let window_end = vector(2)
let window_end[0] = first_end
let window_end[1] = second_end
foreach level 0 1
  let stop = window_end[$level]
  let start = stop - 5u
  foreach path pulse_p pulse_n
    let t_first = 1
    meas tran t_first when v($path)=0.9 rise=1 td=$&start
    let periods = 0
    let t_last = t_first
    let next = 2
    while next < 20
      let t_next = 1
      meas tran t_next when v($path)=0.9 rise=$&next td=$&start
      if t_next > stop
        break
      end
      let t_last = t_next
      let periods = next - 1
      let next = next + 1
    end
    if periods lt 2
      echo "ERROR: fewer than two periods of $path in window $level"
      quit 1
    end
    let rate_{$path}_{$level} = periods/(t_last - t_first)
  end
end

let diff_48_khz = (rate_pulse_p_0 - rate_pulse_n_0)/1e3
let diff_15_khz = (rate_pulse_p_1 - rate_pulse_n_1)/1e3
let polarity_khz = diff_48_khz - diff_15_khz
let mid_diff_khz = (diff_48_khz + diff_15_khz)/2
echo "diff_48_khz = $&diff_48_khz"
echo "diff_15_khz = $&diff_15_khz"
echo "mid_diff_khz = $&mid_diff_khz"
echo "polarity_khz = $&polarity_khz"
.endc
.end
