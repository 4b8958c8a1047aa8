LADE two-path drift near zero input, codes 27, 31, 33 and 37
* The input is shorted and init is closed, as during calibration. Each
* path's rate comes from pulse times, so a rate difference well under one
* count per window is still seen. Two paths that lock read zero here.

.include ../circuits/lade_chan.spice

.param code=31
.param tr=2n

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
iref vdd iref {iref}
iptat vdd iptat {iptat}

* electrode at rest through its source resistance
rin in vref 10k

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

xchan in vref vref iref iptat init short d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd 0 vssa vssb lade_chan_core

* logic input load
cpp pulse_p 0 5f
cpn pulse_n 0 5f

* distinct start levels, so the .op's balanced state is left at once
.ic v(xchan.xback.ia)={vdd-0.02} v(xchan.xback.ib)={vdd-0.2}
.option method=gear

* KLU solves this netlist about a fifth faster than the default solver.
.option klu

.control
save v(pulse_p) v(pulse_n)
let codes = vector(4)
let codes[0] = 27
let codes[1] = 31
let codes[2] = 33
let codes[3] = 37
let drift = vector(4)
let index = 0
while index < 4
  let c = codes[index]
  alterparam code = $&c
  reset
  tran 5n 40u 0 5n
  meas tran tp1 when v(pulse_p)=0.9 rise=6
  meas tran tp2 when v(pulse_p)=0.9 rise=31
  meas tran tn1 when v(pulse_n)=0.9 rise=6
  meas tran tn2 when v(pulse_n)=0.9 rise=31
  let fp = 25/(tp2-tp1)
  let fn = 25/(tn2-tn1)
  let drift[index] = (fp-fn)/1e3
  let index = index + 1
end

* straight line through the outer codes, deviation of the inner ones
let slope = (drift[3]-drift[0])/10
let worst = 0
let index = 1
while index < 3
  let line = drift[0] + slope*(codes[index]-27)
  let error = abs(drift[index]-line)/abs(slope)*100
  if error > worst
    let worst = error
  end
  let index = index + 1
end
let drift_31_khz = drift[1]
let drift_33_khz = drift[2]
let step_khz = slope
let drift_27_khz = drift[0]
let drift_37_khz = drift[3]
echo "drift_27_khz = $&drift_27_khz"
echo "drift_31_khz = $&drift_31_khz"
echo "drift_33_khz = $&drift_33_khz"
echo "drift_37_khz = $&drift_37_khz"
echo "step_khz = $&step_khz"
echo "lock_error_pct = $&worst"
.endc
.end
