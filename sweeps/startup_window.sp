LADE bias and preamplifier start-up over 1 ms, with the output level

* The startup bench with a window twice its limit. vdd, vref, iref and iptat
* rise together over 10 us, init opens at 200 us and short 64 clocks later.
vdd vdd 0 pwl(0 0 10u {vdd})
vrefs vref 0 pwl(0 0 10u {vref})
iref vdd iref pwl(0 0 10u {iref})
iptat vdd iptat pwl(0 0 10u {iptat})
.include ../benches/preamp_load.inc

vsig sig vref 0
vinit init 0 pwl(0 0 10u {vdd} 200u {vdd} 200.002u 0)
vshort short 0 pwl(0 0 10u {vdd} 216u {vdd} 216.002u 0)
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.save v(out) v(vref) i(vmota) i(vmgm)
.ic v(out)=0 v(xdut.x)=0
.tran 0.1u 1000u uic

.control
run
let last = length(time) - 1

* output against vref with init closed, at the end of the startup bench's
* window and at the end of this one
meas tran out_held find v(out) at=199u
meas tran out_500 find v(out) at=500u
let vreference = v(vref)[last]
let out_held_mv = 1000 * (out_held - vreference)
let out_500_mv = 1000 * (out_500 - vreference)
let out_end_mv = 1000 * (v(out)[last] - vreference)
let late_move_mv = out_end_mv - out_500_mv
echo "window_out_held_mv = $&out_held_mv"
echo "window_out_500_mv = $&out_500_mv"
echo "window_out_end_mv = $&out_end_mv"
echo "window_late_move_mv = $&late_move_mv"

* last time outside 1 mV of the level at 1 ms
let out_bad = abs(v(out) - v(out)[last]) gt 1m
let window_settle_us = 1e6 * vecmax(out_bad * time)
echo "window_settle_us = $&window_settle_us"
.endc
.end
