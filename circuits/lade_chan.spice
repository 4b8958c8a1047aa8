* LADE channel top: blocks, calibration logic and estimated wire loads

* Back end: bias tree, transconductor, trim DAC and both converter paths.
* amp is the transconductor's swinging input and vrgm its reference input,
* tied to vref in the product; the channel bench uses vrgm to inject a known
* offset. vssa and vssb are the converter paths' own supply returns.
.subckt lade_chan_back amp vrgm iref b_ota d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb
xbias vdd vss iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias
xgm vrgm amp ia ib vdd vss b_gm lade_gm
xdac d5 d4 d3 d2 d1 d0 ia ib vdd vss b_dac lade_dac
xifa ia vth_a pulse_p vdd vssa b_ifa lade_ifc
xifb ib vth_b pulse_n vdd vssb b_ifb lade_ifc

* estimated wire loads
cw_ia ia vss 25f
cw_ib ib vss 25f
cw_pulse_p pulse_p vss 15f
cw_pulse_n pulse_n vss 15f
cw_b_ota b_ota vss 20f
cw_b_gm b_gm vss 20f
cw_b_ifa b_ifa vss 20f
cw_b_ifb b_ifb vss 20f
cw_b_dac b_dac vss 20f
cw_vth_a vth_a vss 20f
cw_vth_b vth_b vss 20f

* Coupling between the two integrator wires, estimated for parallel runs
* of about 100 um. It is kept because a kick through it can lock the paths.
cw_iaib ia ib 5f
.ends

* Analog core: preamplifier ahead of the back end
.subckt lade_chan_core in vref vrgm iref iptat init short d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb
xpre in vref amp vdd vss iptat b_ota init short lade_preamp
xback amp vrgm iref b_ota d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb lade_chan_back

* estimated wire loads
cw_amp amp vss 40f
cw_init init vss 10f
cw_short short vss 10f
.ends

* Whole channel with the calibration logic
.subckt lade_chan in vref vrgm iref iptat clk rst_n pulse_p pulse_n done vdd vss vssa vssb
xcore in vref vrgm iref iptat init short d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb lade_chan_core
xlogic clk rst_n pulse_p pulse_n init short d5 d4 d3 d2 d1 d0 done vdd vss lade_logic
.ends
