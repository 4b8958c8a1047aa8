* lade_preamp: capacitive-feedback preamplifier with a bounded pseudo-resistor
.subckt lade_preamp in vref out vdd vss iptat b_ota init short

* input and feedback capacitors, 1 pF units
* bottom plates of C_A on plate, of C_B on out
xca00 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca01 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca02 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca03 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca04 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca05 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca06 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca07 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca08 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca09 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca10 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca11 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca12 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca13 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca14 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca15 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca16 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca17 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca18 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca19 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca20 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca21 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca22 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca23 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca24 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca25 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca26 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca27 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca28 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca29 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca30 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca31 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca32 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca33 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca34 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca35 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca36 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca37 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca38 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca39 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca40 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca41 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca42 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca43 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca44 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca45 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca46 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca47 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca48 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca49 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca50 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca51 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca52 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca53 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca54 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca55 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca56 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca57 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca58 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca59 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca60 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca61 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca62 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca63 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca64 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca65 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca66 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca67 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca68 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca69 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca70 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca71 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca72 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca73 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca74 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca75 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca76 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca77 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca78 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca79 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca80 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca81 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca82 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca83 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca84 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca85 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca86 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca87 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca88 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca89 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca90 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca91 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca92 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca93 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca94 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca95 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca96 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca97 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca98 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xca99 x plate sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit
xcb x out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF unit

* OTA bias from b_ota
xp_bias b_ota b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA diode, moderate inversion for headroom
xp_tail tail b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 uA tail, four diodes
xp_bn vbn b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the diode, feeds the sink gate
xn_bn vbn vbn bn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one eighth of a fold sink
xn_bn2 bn_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower half of the sink replica
xp_bc vcn b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of the diode, feeds the cascode gate
xn_bc vcn vcn vcn_mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak diode, fold nodes near 0.3 V
xn_bc2 vcn_mid vcn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ lower half of the weak diode
xn_bp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=1.33 l=16 ad=0.3857 as=0.3857 pd=3.24 ps=3.24 $ small sink for the PMOS cascode gate
xp_bp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, about 0.2 V across the top sources

* input pair
xp_inp fold_l vref tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=4 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ flicker noise and offset, weak inversion
xp_inn fold_r x tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=4 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ flicker noise and offset, weak inversion

* fold sinks and cascodes
* Each sink is two 16/20 in series, because its flicker noise falls with L squared.
xn_sl fold_l vbn sl_mid vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for low gm and flicker noise
xn_sl2 sl_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lower half
xn_sr fold_r vbn sr_mid vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long for low gm and flicker noise
xn_sr2 sr_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lower half
xn_cl mir vcn fold_l vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, L for output resistance
xn_cr out vcn fold_r vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, L for output resistance

* PMOS cascode mirror
xp_sl top_l mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for flicker noise
xp_sr top_r mir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for flicker noise
xp_cl mir vcp top_l vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, L for output resistance
xp_cr out vcp top_r vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, L for output resistance

* replica currents from iptat, 1 nA units
* Every sink is made of the same 1/8 unit. Sinks of different widths drifted apart
* by a factor of two between tt and ff_hot, and the shift takes the cube of that.
xn_pt00 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt01 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt02 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt03 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt04 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt05 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt06 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt07 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt08 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt09 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt10 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt11 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt12 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt13 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt14 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt15 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt16 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt17 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt18 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pt19 iptat iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit of the iptat diode
xn_pts0 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts1 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts2 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts3 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts4 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts5 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts6 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts7 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts8 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_pts9 ptp iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_pt ptp ptp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 nA diode, small so that ptp settles in microseconds

* level shift for the x-side gate, referred to vref
xp_xsr xs1 xs1 vref vref sky130_fd_pr__pfet_01v8 w=110 l=1 ad=16.5 as=19.8 pd=113 ps=135.6 $ element replica at 2 nA, W/L against the element's two fingers sets f_c near 0.6 Hz
xn_xsr xs1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_xsr2 xs1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_xss1 xs2 ptp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA source, twice the diode
xp_xsu1 vss xs1 xs2 xs2 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower at 19 nA, weak inversion
xp_xsd1 xs3 xs3 xs2 xs2 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ diode at 1 nA, density 19 times below the follower
xn_xsd1 xs3 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_xss2 xs4 ptp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA source, twice the diode
xp_xsu2 vss xs3 xs4 xs4 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower at 19 nA, weak inversion
xp_xsd2 xs5 xs5 xs4 xs4 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ diode at 1 nA, density 19 times below the follower
xn_xsd2 xs5 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_xss3 xs6 ptp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA source, twice the diode
xp_xsu3 vss xs5 xs6 xs6 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower at 19 nA, weak inversion
xp_xsd3 gx gx xs6 xs6 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ diode at 1 nA, density 19 times below the follower
xn_xsd3 gx iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit

* level shift for the out-side gate, referred to out
xp_osr os1 os1 out out sky130_fd_pr__pfet_01v8 w=55 l=1 ad=9.9 as=9.9 pd=67.8 ps=67.8 $ same ratio to its element as on the x side
xn_osr os1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xn_osr2 os1 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_oss1 os2 ptp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA source, twice the diode
xp_osu1 vss os1 os2 os2 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower at 19 nA, weak inversion
xp_osd1 os3 os3 os2 os2 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ diode at 1 nA, density 19 times below the follower
xn_osd1 os3 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_oss2 os4 ptp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA source, twice the diode
xp_osu2 vss os3 os4 os4 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower at 19 nA, weak inversion
xp_osd2 os5 os5 os4 os4 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ diode at 1 nA, density 19 times below the follower
xn_osd2 os5 iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit
xp_oss3 os6 ptp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 nA source, twice the diode
xp_osu3 vss os5 os6 os6 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ follower at 19 nA, weak inversion
xp_osd3 go go os6 os6 sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ diode at 1 nA, density 19 times below the follower
xn_osd3 go iptat vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 nA unit

* pseudo-resistor, drains joined at mid
* Each device is two fingers in one diffusion with its charge dummy between them:
* outer strip, finger, inner strip, dummy, uncontacted strip, finger, outer strip.
* The kit forbids bent gates (poly.11), so the inner diffusion cannot be enclosed; the
* contacted inner strip (0.30 um) touches trench only at its two ends, and the
* uncontacted strip (0.25 um) joins it through the dummy, which is on in use.
* On the x side the outer strips (mid) sit in the vref well, and trench along their
* length leaked tens of pS to vref at 70 C. Each faces an off gate on vdd instead,
* with a vref strip beyond it, so mid too touches trench only at its ends.
* Areas and perimeters are as drawn; the models take a perimeter beyond W as trench
* sidewall, so each inner terminal carries its gate edge plus the strip's two ends.
xp_prx1 mid gxe x vref sky130_fd_pr__pfet_01v8 w=19.23 l=1 ad=5.769 as=5.769 pd=19.83 ps=19.83 $ first finger, full width so init alone starts the loop at ss_cold
xp_prx2 mid gxe xd vref sky130_fd_pr__pfet_01v8 w=19.23 l=1 ad=5.769 as=4.8075 pd=19.83 ps=19.73 $ second finger, reaches x through the dummy
xp_gdx1 mid vdd vref vref sky130_fd_pr__pfet_01v8 w=19.23 l=0.5 ad=0 as=5.769 pd=19.23 ps=39.06 $ off gate along mid, with a vref strip beyond
xp_gdx2 mid vdd vref vref sky130_fd_pr__pfet_01v8 w=19.23 l=0.5 ad=0 as=5.769 pd=19.23 ps=39.06 $ same on the other side
xp_pro1 mid goe out out sky130_fd_pr__pfet_01v8 w=10.175 l=1 ad=3.0525 as=3.0525 pd=10.775 ps=20.95 $ first finger, same form on the out side
xp_pro2 midd goe out out sky130_fd_pr__pfet_01v8 w=10.175 l=1 ad=2.544 as=3.0525 pd=10.675 ps=20.95 $ second finger, reaches mid through its dummy

* gate reservoirs
* Each holds its gate line within a few tens of mV when the element gate is connected
* at release. The diodes that drive these lines carry only 1 nA and need tens of us to
* recover from a dip, during which the element would stay half on.
xcgx gx vref sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, against the dip at release
xcgo go out sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF, against the dip at release

* gate controls
* The x-side gate follows init alone. The out-side gate stays at vss until short is
* released too, so the charge that the x side leaves on mid drains into out, which the
* OTA holds, and not into x.
xp_ii initb init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xn_ii initb init vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xp_no1 nor_mid init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xp_no2 run short nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xn_no1 run init vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_no2 run short vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xp_ri runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xn_ri runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch

* element gates: level shifts in use, vss while held
* The shifts keep running while the gates are held, so each gate returns to its level
* within nanoseconds of the release instead of after a slow recovery of the shift.
xn_tx gx initb gxe vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xp_tx gx init gxe vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_ix gxe init vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_to go run goe vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xp_to go runb goe vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_io goe runb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch

* charge dummies on x and mid
* Each lies between its device's inner strip and the uncontacted strip, with its gate
* swinging from the shift level to vss as the element gate swings the other way, so
* it takes back the channel charge that lands on x (or mid). Its two terminals are two
* nodes, so it adds no junction of its own (zero areas, gate edges as perimeter).
* L is set by the release step at three corners (init_release).
xp_dum xd gxd x vref sky130_fd_pr__pfet_01v8 w=19.23 l=1.075 ad=0 as=0 pd=19.23 ps=19.23 $ finger height, L from the release step
xp_dumo midd god mid out sky130_fd_pr__pfet_01v8 w=10.175 l=0.76 ad=0 as=0 pd=10.175 ps=10.175 $ finger height, L from the release step
xn_dx gx init gxd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xp_dx gx initb gxd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_ex gxd initb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_do go runb god vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xp_do go run god vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_eo god run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch

* short: electrode off, plate held at vref
* The series switch opens while the shunt holds plate, so C_A stores no part of the
* electrode's voltage. A shunt on in alone was a few kOhm at tt and tens of kOhm at
* ss_cold against the 10 kOhm electrode. LVT devices keep the series switch near
* 2 kOhm at ss_cold, where vref sits mid-rail on a 1.65 V supply.
xp_shi shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xn_shi shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum switch
xn_ser in shortb plate vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with p_ser 2.0 kOhm at ss_cold, 0.7 kOhm at tt
xp_ser in short plate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shortest lvt gate, W as n_ser
xn_hold plate short vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with p_hold 0.1 MOhm at ss_cold, plate settles in tens of us, small charge at release
xp_hold plate shortb vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as n_hold
.ends lade_preamp
