* lade_gm: degenerated DTMOS pair, sinking, with cascoded tails and input-driven cascodes
.subckt lade_gm inp inn outp outn vdd vss b_gm

* tail mirror
* 100/10: same device as the tails, 0.5 uA from b_gm
xn_diode b_gm b_gm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
* 100/10: 1000 um2 each for 0.5% current matching, weak inversion
xn_tailp tp b_gm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58
xn_tailn tn b_gm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58

* tail cascodes
* 1000/1 in 20 fingers, on the tails' gate: the same device type as the tail at 100 times its W/L,
* so the tail keeps about 4 U_t at every corner and the rest of the stack goes to the cascode.
xn_tcasp sp b_gm tp vss sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1111.6
xn_tcasn sn b_gm tn vss sky130_fd_pr__nfet_01v8 w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1111.6

* input pair and degeneration
* Each pair device has its p-well tied to its gate (DTMOS), which lowers its gate-source drop to
* 0.23 V at ss_cold and leaves the tail stack 0.19 V at the bottom of the input range.
* 1000/1 in 20 fingers of 50 um: the smallest pair that leaves both tail devices 4 U_t at ss_cold
xn_inp dp inp sp inp sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1111.6
xn_inn dn inn sn inn sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=20 ad=290 as=290 pd=1011.6 ps=1111.6
* 345 um: 2.54 MOhm, Gm near 0.75 uS at tt, which puts the conversion gain near 100 Hz/uV with the converter's dead time
xr_deg sp sn vss sky130_fd_pr__res_xhigh_po_0p35 l=345

* output cascodes
* Native devices with their gates on the inputs, so the pair's drain follows its source and
* the pair keeps 6 U_t at the top of the range at every corner.
* 2 x 100/0.61 per side (100 um is the widest native device the models take): weak inversion,
* gate-source drop 56 mV at ss_cold to -60 mV at ff_hot at the top of the range
xn_casp1 outp inp dp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.61 ad=29 as=29 pd=200.58 ps=200.58
xn_casp2 outp inp dp vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.61 ad=29 as=29 pd=200.58 ps=200.58
xn_casn1 outn inn dn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.61 ad=29 as=29 pd=200.58 ps=200.58
xn_casn2 outn inn dn vss sky130_fd_pr__nfet_03v3_nvt w=100 l=0.61 ad=29 as=29 pd=200.58 ps=200.58

* pair wells
* Each pair device sits in a p-well of 36.2 x 54 um (the 20 fingers and a 2 um tap ring) in its
* own deep n-well. The deep n-well is tied to the pair's drain, which stays within 56 mV below the
* input at the top of the range and above it elsewhere, so the p-well junction is bootstrapped and
* the deep n-well junction loads the drain instead of the input.
* The kit's pw2dn subcircuit carries a series resistance of 900e-12 ohm / area, which in ngspice
* turns rounding error into tens of uA of junction current away from 0 V and gives false operating
* points. We model the junction with the kit's pw2dn parameters and no series resistance instead,
* as the kit's own pw2dn_noresistor model does.
.model pwell_dnwell d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 rs=0 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
d_wellp inp dp pwell_dnwell area=1954 pj=180
d_welln inn dn pwell_dnwell area=1954 pj=180
* deep n-well 2.5 um beyond the p-well on every side
xd_dnwellp vss dp sky130_fd_pr__model__parasitic__diode_ps2dn area=2430 perim=200
xd_dnwelln vss dn sky130_fd_pr__model__parasitic__diode_ps2dn area=2430 perim=200
.ends lade_gm
