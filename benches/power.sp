LADE supply power at zero input, trim code 32
* The logic is left out. After calibration it gates its own clock, so only
* its leakage remains, which this bench does not include.

.include ../circuits/lade_chan.spice

vsup vsup 0 {vdd}
rsup vsup vsl 0.5
lsup vsl vdd 3n
csoc vdd 0 200p

* references; iref and iptat are drawn from the measured supply
vref vrs 0 {vref}
rref vrs vref 1k
iref vdd iref {iref}
iptat vdd iptat {iptat}
rin in vref 10k

* controls after calibration: init and short open, code 32
vlow nlow 0 0
vhigh nhigh 0 {vdd}
rinit nlow init 1k
rshort nlow short 1k
rb5 nhigh d5 1k
rb4 nlow d4 1k
rb3 nlow d3 1k
rb2 nlow d2 1k
rb1 nlow d1 1k
rb0 nlow d0 1k

xchan in vref vref iref iptat init short d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd 0 0 0 lade_chan_core
cpp pulse_p 0 5f
cpn pulse_n 0 5f

* The paths start from distinct integrator levels: their .op is a balanced
* state that a large time step never leaves.
.ic v(xchan.xback.ia)={vdd} v(xchan.xback.ib)={vdd-0.2}
.option method=gear

* KLU solves this netlist about a fifth faster than the default solver.
.option klu

.control
save v(pulse_p) v(pulse_n) v(vsup) i(vsup)
tran 5n 75u 0 5n
meas tran t_start when v(pulse_p)=0.9 rise=10
meas tran t_stop when v(pulse_p)=0.9 rise=60
meas tran i_avg avg i(vsup) from=t_start to=t_stop
meas tran v_avg avg v(vsup) from=t_start to=t_stop
let power_uw = -i_avg*v_avg*1e6
let rate_p_mhz = 50/(t_stop-t_start)/1e6
echo "power_uw = $&power_uw"
echo "rate_p_mhz = $&rate_p_mhz"
.endc
.end
