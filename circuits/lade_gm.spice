* lade_gm: degenerated lvt pair, sinking, with cascoded outputs
.subckt lade_gm inp inn outp outn vdd vss b_gm

* tail mirror
* 100/10: same device as the tails, 0.5 uA from b_gm
xn_diode b_gm b_gm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
* 100/10: 1000 um2 each for 0.5% current matching, weak inversion
xn_tailp sp b_gm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xn_tailn sn b_gm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58

* input pair and degeneration
* Each pair device sits in its own p-well on deep n-well, tied to its source, so the source
* follows the gate with unit slope and body effect does not bend Gm over the input range.
* 400/1: deep weak inversion, V_GS near 0.31 V at ss_cold, so the lowest input leaves 0.12 V on the tail
xn_inp dp inp sp sp sky130_fd_pr__nfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
xn_inn dn inn sn sn sky130_fd_pr__nfet_01v8_lvt w=400 l=1 ad=116 as=116 pd=800.58 ps=800.58
* 401 um: 2.95 MOhm, so Gm is 0.68 uS with the tails' output conductance
xr_deg sp sn vss sky130_fd_pr__res_xhigh_po_0p35 l=401

* output cascodes
* 40/0.5: weak inversion, small gate-source drop. Each sits in its own p-well on deep n-well,
* tied to its source like the pair, so its drop does not grow with the 1.2 V it stands on.
xn_casp outp cg dp dp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn_casn outn cg dn dn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode gate
* The pair's drain must clear its highest source by 6 U_t and stay 4 U_t under the integrators'
* lowest level (vdd - 0.30 V). That window sits lower at the slow, cold corner and higher at the
* fast, hot one, so the gate is a third of (vdd - two diodes) below vdd, which follows it.
* 248 um and 526 um: 1.8 and 3.9 MOhm, about 90 nA
xr_cgt vdd cg vss sky130_fd_pr__res_xhigh_po_0p35 l=248
xr_cgb cg n_cgd vss sky130_fd_pr__res_xhigh_po_0p35 l=526
* 1/4: two diodes at about 100 nA
xn_cgd1 n_cgd n_cgd n_cgm vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_cgd2 n_cgm n_cgm vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 22x22: about 1 pF, holds the shared gate against integrator resets
xc_cg cg vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lade_gm
