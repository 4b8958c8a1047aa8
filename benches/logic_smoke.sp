* logic_smoke: lade_logic in ngspice, fed by two converter paths
* pulse_p runs faster than pulse_n and the trim code has no effect on them,
* so the search must walk the code down to 1 and keep 1 or 0.

.include ../circuits/lade_logic.spice

* logic build with 17.5 us windows
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/lade_logic.vvp"]

vdd vdd 0 {vdd}
vss vss 0 0
vssa vssa 0 0
vssb vssb 0 0

* bias stand-ins, kept simple because the bench is long
ibifa vdd b_ifa 0.25u
ibifb vdd b_ifb 0.25u
vtha vdd vth_a_src 0.25
rtha vth_a_src vth_a 730k
ctha vth_a vdd 2.6p
vthb vdd vth_b_src 0.25
rthb vth_b_src vth_b 730k
cthb vth_b vdd 2.6p

* converter paths, sinks through bench cascodes
xifa ia vth_a pulse_p vdd vssa b_ifa lade_ifc
xifb ib vth_b pulse_n vdd vssb b_ifb lade_ifc
vcas cas_gate 0 1.0
xcasa ia cas_gate cas_a vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasb ib cas_gate cas_b vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
isinka cas_a 0 0.52u
isinkb cas_b 0 0.48u

* clock and reset through source resistances
vclk clk_src 0 pulse(0 {vdd} 100n 10n 10n 115n 250n)
rclk clk_src clk 1k
cclk clk 0 10f
vrst rst_src 0 pwl(0 0 2u 0 2.01u {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 10f

xlogic clk rst_n pulse_p pulse_n init short d5 d4 d3 d2 d1 d0 done vdd vss lade_logic

* loads of the analog control inputs
cinit init 0 10f
cshort short 0 10f
cd5 d5 0 5f
cd4 d4 0 5f
cd3 d3 0 5f
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f
cdone done 0 10f

* Gear damps the trapezoidal ringing seen on the converters' reset latches.
* A looser reltol or a maximum step above 5 ns lets the latches ring into
* runt pulses, which the logic counts.
.option method=gear

.control
set num_threads=1
save v(done) v(init) v(short) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(pulse_p) v(pulse_n)
tran 2n 230u 0 5n
meas tran done_at when v(done)=0.9 rise=1
meas tran init_at when v(init)=0.9 fall=1
meas tran short_at when v(short)=0.9 fall=1
meas tran b5 find v(d5) at=225u
meas tran b4 find v(d4) at=225u
meas tran b3 find v(d3) at=225u
meas tran b2 find v(d2) at=225u
meas tran b1 find v(d1) at=225u
meas tran b0 find v(d0) at=225u
let cal_code = 32*(b5 gt 0.9) + 16*(b4 gt 0.9) + 8*(b3 gt 0.9) + 4*(b2 gt 0.9) + 2*(b1 gt 0.9) + (b0 gt 0.9)
let done_us = (done_at - 2u)*1e6
let init_to_short_us = (short_at - init_at)*1e6
let short_to_done_us = (done_at - short_at)*1e6
echo "cal_code = $&cal_code"
echo "done_us = $&done_us"
echo "init_to_short_us = $&init_to_short_us"
echo "short_to_done_us = $&short_to_done_us"
.endc
.end
