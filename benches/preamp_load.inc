* Preamplifier surroundings: bias block, transconductor load, electrode

* bias block with ammeters on the two outputs in use
xbias vdd 0 iref b_ota_src b_gm_src b_ifa b_ifb b_dac vth_a vth_b lade_bias
vmota b_ota_src b_ota 0
vmgm b_gm_src b_gm 0

* converter bias outputs, held by the diodes they feed in the channel
xlda b_ifa b_ifa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb b_ifb b_ifb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor as the load, outputs held near the integrator level
xgm vref out gmp gmn vdd 0 b_gm lade_gm
vgmp gmp 0 {vdd-0.25}
vgmn gmn 0 {vdd-0.25}
cwire out 0 40f

* trim DAC on the same nodes, at the search's start code 32
vd5 nd5 0 {vdd}
rd5 nd5 d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k
xdac d5 d4 d3 d2 d1 d0 gmp gmn vdd 0 b_dac lade_dac

* electrode source resistance
relec sig in 10k
