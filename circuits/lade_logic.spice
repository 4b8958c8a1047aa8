* lade_logic: lade_cal run by Icarus through d_cosim, with CMOS output drivers
.subckt lade_logic clk rst_n pulse_p pulse_n init short d5 d4 d3 d2 d1 d0 done vdd vss

* inputs
* One threshold at mid-supply, so no input is ever unknown. A band between two
* thresholds gives a 0-x-1 clock edge, which Verilog counts as two rising edges.
ain [clk rst_n pulse_p pulse_n] [dig_clk dig_rst_n dig_pulse_p dig_pulse_n] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* calibration logic
* The image's top has one input vector {clk, rst_n, pulse_p, pulse_n} and one
* output vector {init, short, trim[5:0], done}. ivlng maps each bracket list to
* its vector most significant bit first, so the lists below follow that order.
* The bench defines the model logic_core, a d_cosim of the build it needs.
acal [dig_clk dig_rst_n dig_pulse_p dig_pulse_n] [dig_init dig_short dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_done] logic_core

* outputs
aout [dig_init dig_short dig_d5 dig_d4 dig_d3 dig_d2 dig_d1 dig_d0 dig_done] [drv_init drv_short drv_d5 drv_d4 drv_d3 drv_d2 drv_d1 drv_d0 drv_done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* drivers, inv_1 then inv_2, so the blocks see real edges and drive
xp1_init mid_init drv_init vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_init mid_init drv_init vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_init init mid_init vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_init init mid_init vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_short mid_short drv_short vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_short mid_short drv_short vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_short short mid_short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_short short mid_short vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_d5 mid_d5 drv_d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_d5 mid_d5 drv_d5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_d5 d5 mid_d5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_d5 d5 mid_d5 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_d4 mid_d4 drv_d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_d4 mid_d4 drv_d4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_d4 d4 mid_d4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_d4 d4 mid_d4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_d3 mid_d3 drv_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_d3 mid_d3 drv_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_d3 d3 mid_d3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_d3 d3 mid_d3 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_d2 mid_d2 drv_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_d2 mid_d2 drv_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_d2 d2 mid_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_d2 d2 mid_d2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_d1 mid_d1 drv_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_d1 mid_d1 drv_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_d1 d1 mid_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_d1 d1 mid_d1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_d0 mid_d0 drv_d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_d0 mid_d0 drv_d0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_d0 d0 mid_d0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_d0 d0 mid_d0 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
xp1_done mid_done drv_done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1
xn1_done mid_done drv_done vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1
xp2_done done mid_done vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inv_2
xn2_done done mid_done vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ inv_2
.ends lade_logic
