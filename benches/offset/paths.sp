* offset: rates of the two converter paths at equal sink currents, lade_bias + 2 lade_ifc

.include @HEADER@
.include @NETLIST@

* sinks of 0.5 uA, then 10% more from tstep to tstop, for the rate slope
.param isink0=0.5u isink1=0.55u tstep=8u tstop=14u
.csparam t_stop={tstop}

* supply and bias, a return for each path
vdd vdd 0 {vdd}
vssa vssa 0 0
vssb vssb 0 0
iref vdd iref {iref}
xbias vdd 0 iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias

* other bias legs into the diodes they feed
xldo b_ota b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xldg b_gm b_gm 0 0 sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xldd b_dac b_dac 0 0 sky130_fd_pr__nfet_01v8 w=60 l=16 ad=17.4 as=17.4 pd=120.58 ps=120.58

* the two paths with the channel's wire loads
xifa ia vth_a pulse_p vdd vssa b_ifa lade_ifc
xifb ib vth_b pulse_n vdd vssb b_ifb lade_ifc
cw_ia ia 0 25f
cw_ib ib 0 25f
cw_iaib ia ib 5f
cw_pulse_p pulse_p 0 15f
cw_pulse_n pulse_n 0 15f
cw_b_ifa b_ifa 0 20f
cw_b_ifb b_ifb 0 20f
cw_vth_a vth_a 0 20f
cw_vth_b vth_b 0 20f

* In the channel each integrator also carries the output capacitance of the
* transconductor and the DAC, which the sinks here lack. c_sink_a and c_sink_b
* add it where a bench has measured it, and none by default.
.param c_sink_a=0 c_sink_b=0
csink_a ia 0 {c_sink_a}
csink_b ib 0 {c_sink_b}

* equal sinks through cascodes, as the transconductor's outputs
vcas cas_gate 0 1.0
xcasa ia cas_gate sa 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasb ib cas_gate sb 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vma sa sa_m 0
vmb sb sb_m 0
isinka sa_m 0 pwl(0 {isink0} {tstep} {isink0} {tstep+10n} {isink1})
isinkb sb_m 0 pwl(0 {isink0} {tstep} {isink0} {tstep+10n} {isink1})

* Gear damps the trapezoidal ringing seen on the reset latch.
.option method=gear

.control
set num_threads=1
save v(pulse_p) v(pulse_n) v(vdd) i(vma) i(vmb)
tran 1n $&t_stop 0 1n
let vsupply = v(vdd)[0]
echo "offset paths $curplot $&vsupply"
wrdata paths_pulses.txt v(pulse_p) v(pulse_n) i(vma) i(vmb)
.endc
.end
