LADE bias and preamplifier start-up after the supply ramp

* vdd, vref, iref and iptat rise together over 10 us. init and short are held
* with the supply, init opens at 200 us and short 64 clocks later.
vdd vdd 0 pwl(0 0 10u {vdd})
vrefs vref 0 pwl(0 0 10u {vref})
iref vdd iref pwl(0 0 10u {iref})
iptat vdd iptat pwl(0 0 10u {iptat})
.include preamp_load.inc

vsig sig vref 0
vinit init 0 pwl(0 0 10u {vdd} 200u {vdd} 200.002u 0)
vshort short 0 pwl(0 0 10u {vdd} 216u {vdd} 216.002u 0)
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.save v(out) v(vref) i(vmota) i(vmgm)
.ic v(out)=0 v(xdut.x)=0
.tran 0.1u 500u uic

.control
run
let last = length(time) - 1

* last time each signal is outside its band around its final value
let out_bad = abs(v(out) - v(out)[last]) gt 1m
let ota_bad = abs(i(vmota) - i(vmota)[last]) gt 0.01 * abs(i(vmota)[last])
let gm_bad = abs(i(vmgm) - i(vmgm)[last]) gt 0.01 * abs(i(vmgm)[last])
let t_out = vecmax(out_bad * time)
let t_ota = vecmax(ota_bad * time)
let t_gm = vecmax(gm_bad * time)
let out_settle_us = 1e6 * t_out
let b_ota_settle_us = 1e6 * t_ota
let b_gm_settle_us = 1e6 * t_gm
let settle_us = max(out_settle_us, max(b_ota_settle_us, b_gm_settle_us))
echo "out_settle_us = $&out_settle_us"
echo "b_ota_settle_us = $&b_ota_settle_us"
echo "b_gm_settle_us = $&b_gm_settle_us"
echo "settle_us = $&settle_us"

* With init closed the OTA follows vref. A start-up that latches with the
* element off leaves out far from it, and still settled.
meas tran out_held find v(out) at=199u
meas tran vref_held find v(vref) at=199u
let out_held_mv = 1000 * (out_held - vref_held)
echo "out_held_mv = $&out_held_mv"
.endc
.end
