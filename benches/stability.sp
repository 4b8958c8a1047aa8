LADE preamplifier loop phase margin, init open and closed

.include preamp_env.inc

* The loop is opened at the OTA's reference input. A test signal on vref reaches
* x only around the loop, so h = x/vref = T/(1+T) and T = h/(1-h). The gate draws
* no current, so this break point does not load the loop.
vsig sig 0 dc {vref}
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.control
op
let supply = v(vdd)
alter vrefs ac = 1

* amplifying
ac dec 40 1 10meg
let h = v(xdut.x) / v(vref)
let t = h / (1 - h)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_cross_hz when tdb=0 cross=1
meas ac ph_cross find tph when tdb=0 cross=1
let pm_deg = 180 + ph_cross
echo "pm_deg = $&pm_deg"

* init closed, the element fully on. The loop is then a follower, so T at
* 10 mHz, where C_A no longer loads the output, is the OTA's DC gain.
alter vinit dc = $&op1.supply
ac dec 40 10m 10meg
let h = v(xdut.x) / v(vref)
let t = h / (1 - h)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ota_gain_db find tdb at=10m
meas ac f_cross_init_hz when tdb=0 cross=1
meas ac ph_cross_init find tph when tdb=0 cross=1
let pm_init_deg = 180 + ph_cross_init
echo "pm_init_deg = $&pm_init_deg"
.endc
.end
