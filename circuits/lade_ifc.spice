* lade_ifc: integrate-and-fire path (integrator cap, comparator, one-shot reset)
.subckt lade_ifc iin vth pulse vdd vss b_if

* integrator
xcint vdd iin sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF drawn, 2 pF with the comparator gate and switch junction
xmrst iin rstg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ brings 2 pF back to vdd within about 10 ns at ss_cold

* bias mirror
xmbias b_if b_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long unit, 0.25 uA diode
xmtail1 tail b_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 1 of 3
xmtail2 tail b_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 2 of 3
xmtail3 tail b_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit 3 of 3, 0.75 uA in all for delay

* comparator
* Offset, from the kit's mismatch cards: 3.356 mV um for nfet_01v8 is 0.50 mV a device at
* 45 um2 (0.71 mV for the pair), and 10.89 mV um for pfet_01v8_lvt is 1.8 mV a load, about
* 1.2 mV at the input after the loads' gm ratio. A 120-seed DC run at tt gave 1.4 mV (sigma)
* for the whole comparator. Longer loads leave no headroom at ss_cold and larger ones add
* their gate charge to the delay.
* The common mode is vdd - 0.25 V, so the pair's source sits high and the lvt loads leave d1
* only a few tens of mV above the tail at ss_cold while iin is at vdd.
xmin1 d1 iin tail vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 45 um2, weak inversion
xmin2 o1 vth tail vss sky130_fd_pr__nfet_01v8 w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xmin1
xmld1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for headroom, 36 um2
xmld2 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmld1

* level restore
xmfp fire o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt trips early, l=0.7 leaks about 9 nA at ff_hot
xmfn fire b_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.25 uA pull-down, idle at zero

* sharpen fire
* fire falls slowly on 0.25 uA, and a slow set input released together with
* the reset input left the latch metastable, so it is squared up here first.
xmsp fireb fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar on the slow ramp
xmsn fireb fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, limits crowbar on the slow ramp
xmtp set fireb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmtn set fireb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* reset latch
* The delay below is driven from pulse, not q, so rdel is held until qb has really risen.
* Driving it from q let a half-reset latch set itself again.
xmq1 q1 rdel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, 2x nmos
xmq2 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, 2x nmos
xmq3 q rdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmq4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmb1 b1 set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, 2x nmos
xmb2 qb q b1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, 2x nmos
xmb3 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xmb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* pulse width delay
xmdp dly pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak at mid-rail, so a balanced latch still times out
xmdn dly pulse dsrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch only
xmds dsrc b_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ starves the fall to 0.25 uA
xcdly dly vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ about 5 fF, sets the 50 ns width with the gates
* rdel comes from a Schmitt trigger. A plain inverter here let the delay loop
* pull the latch back to its balanced point and hold iin just below vdd.
xmrp1 rp dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack, stronger than the feedback device
xmrp2 rdel dly rp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack, stronger than the feedback device
xmrp3 rp rdel vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the hysteresis
xmrn1 rn dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack, stronger than the feedback device
xmrn2 rdel dly rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack, stronger than the feedback device
xmrn3 rn rdel vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the hysteresis

* reset switch drive
* The switch is driven a few ns after qb, so the latch has settled before iin
* moves. Driven straight from qb, the switch released set before the latch had
* flipped, and the runt pulse left the latch balanced in the transient.
xmgp1 qd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a few ns of delay
xmgn1 qd qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, a few ns of delay
xmgp2 rstg qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
xmgn2 rstg qd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* output driver
xmop pulse qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1 pull-up
xmon pulse qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 $ inv_1 pull-down

* estimated wire loads
cw_o1 o1 vss 1f
cw_qb qb vss 1f
cw_rstg rstg vss 1f
cw_pulse pulse vss 2f
.ends lade_ifc
