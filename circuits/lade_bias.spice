* lade_bias: cascoded mirror tree from iref, b_dac from a fixed voltage across a degeneration replica
.subckt lade_bias vdd vss iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b

* iref input, stacked diodes
* 4/4: NMOS unit of 0.25 uA, near moderate inversion for matching
xn_ref1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ref2 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: cascode unit, short for headroom
xn_refc1 iref iref ng vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_refc2 iref iref ng vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* b_ota, 0.5 uA sink: two NMOS units and their cascodes
xn_ota1 n_ota ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_ota2 n_ota ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_otac1 b_ota iref n_ota vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_otac2 b_ota iref n_ota vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference leg, 0.25 uA: one NMOS unit and cascode
xn_pl n_pl ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_plc pg iref n_pl vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The PMOS side has a low-voltage cascode, since stacked PMOS and NMOS diodes do not fit in 1.65 V.
* 4/4: PMOS unit of 0.25 uA
xp_ref p_ref pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/1: PMOS cascode unit
xp_refc pg pb p_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cascode bias
* 4/16: about 60 nA
xn_pb pb ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5/20: dense diode, a few hundred mV of drain for the PMOS units
xp_pb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* b_gm, 0.5 uA source: two PMOS units and their cascodes
xp_gm1 p_gm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_gm2 p_gm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_gmc1 b_gm pb p_gm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_gmc2 b_gm pb p_gm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* b_ifa and b_ifb, 0.25 uA each
* Each leg is four 4.75/16 units in parallel, 19 times the reference unit's area, so the
* two paths' comparator and one-shot currents match to about 1% (sigma). At 4/16 the long
* units gave only 0.22 uA. The units are drawn common-centroid, a b b a over b a a b.
xp_ifa1 p_ifa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifa2 p_ifa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifa3 p_ifa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifa4 p_ifa pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifb1 p_ifb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifb2 p_ifb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifb3 p_ifb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
xp_ifb4 p_ifb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.75 l=16 ad=1.38 as=1.38 pd=10.08 ps=10.08
* 4/1 cascodes, one a leg
xp_ifac b_ifa pb p_ifa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_ifbc b_ifb pb p_ifb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DAC reference
* The follower's gate sits on the diode and its source on the replica, so the replica carries
* the difference of an nfet_01v8 and an lvt gate-source voltage, about 95 mV, which does not
* scale with the resistor. Its small drift over the corners offsets that of Gm*R and the mirrors.
* 1/8: diode feed, about 30 nA
xp_pt p_pt pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ptc n_pt pb p_pt vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/4: diode in weak inversion
xn_pt n_pt n_pt vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/4 lvt: follower, same size as the diode
xn_fol n_dd n_pt n_rep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 345 um: replica of the transconductor's degeneration resistor
xr_rep n_rep vss vss sky130_fd_pr__res_xhigh_po_0p35 l=345
* follower load, four 1/8 units and their cascodes
xp_dd1 p_dd p_dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_dd2 p_dd p_dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_dd3 p_dd p_dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_dd4 p_dd p_dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ddc1 n_dd n_dd p_dd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ddc2 n_dd n_dd p_dd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ddc3 n_dd n_dd p_dd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_ddc4 n_dd n_dd p_dd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit of the four to b_dac
xp_dac p_dac p_dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_dacc b_dac n_dd p_dac vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator thresholds
* Each threshold is its own res_xhigh_po divider from vdd, 5/36 of vdd down, which is
* vdd - 0.25 V at 1.8 V. The ratio holds over the corners and the two legs match to the
* resistors' own mismatch. The 0.69 um width keeps that near 1 mV (sigma, vth_a - vth_b);
* at 0.35 um it was 1.7 mV, more than the comparators' offset.
* 270 um and 1674 um: 0.85 and 5.3 MOhm, 0.29 uA
xr_tha vdd vth_a vss sky130_fd_pr__res_xhigh_po_0p69 l=270
xr_thab vth_a vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1674
* 36x36: about 2.6 pF to vdd, 2.3 pF at the low capacitor corner
xc_tha vth_a vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36

xr_thb vdd vth_b vss sky130_fd_pr__res_xhigh_po_0p69 l=270
xr_thbb vth_b vss vss sky130_fd_pr__res_xhigh_po_0p69 l=1674
xc_thb vth_b vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends lade_bias
