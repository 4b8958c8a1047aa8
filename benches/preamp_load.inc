* Preamplifier surroundings: bias block, transconductor load, electrode

* bias block with ammeters on the two outputs in use
xbias vdd 0 iref b_ota_src b_gm_src b_ifa b_ifb b_dac vth_a vth_b lade_bias
vmota b_ota_src b_ota 0
vmgm b_gm_src b_gm 0

* unused bias outputs, held by the diodes they feed in the channel
xlda b_ifa b_ifa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb b_ifb b_ifb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldd b_dac b_dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor as the load, outputs held near the integrator level
xgm vref out gmp gmn vdd 0 b_gm lade_gm
vgmp gmp 0 {vdd-0.25}
vgmn gmn 0 {vdd-0.25}
cwire out 0 40f

* electrode source resistance
relec sig in 10k
