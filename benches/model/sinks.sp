* model: output capacitance that the transconductor and the DAC hang on each integrator, lade_bias + lade_gm + lade_dac

.include @HEADER@
.include @NETLIST@

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias vdd 0 iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias

* other bias legs into the diodes they feed
xldo b_ota b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlda b_ifa b_ifa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb b_ifb b_ifb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor at zero input and the DAC at code 32, sharing their outputs as in the channel
vinp inp 0 {vref}
vinn inn 0 {vref}
xgm inp inn ia ib vdd 0 b_gm lade_gm
vd5 nd5 0 {vdd}
rd5 nd5 d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k
xdac d5 d4 d3 d2 d1 d0 ia ib vdd 0 b_dac lade_dac

* outputs held at the integrators' mid level, each driven in turn
vha ia 0 dc {vdd-0.125} ac 1
vhb ib 0 dc {vdd-0.125} ac 0

.control
set num_threads=1
op

* at the paths' rate of about 1 MHz
ac lin 1 1meg 1meg
let c_a = imag(-i(vha))/(2*pi*frequency)
let c_a = real(c_a)
echo "model sinks a $curplot $&c_a"
alter vha ac = 0
alter vhb ac = 1
ac lin 1 1meg 1meg
let c_b = imag(-i(vhb))/(2*pi*frequency)
let c_b = real(c_b)
echo "model sinks b $curplot $&c_b"
.endc
.end
