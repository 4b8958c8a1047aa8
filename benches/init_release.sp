LADE preamplifier output step when init and short are released

.include preamp_env.inc

* Start from the calibration state, init and short closed and x settled. init
* opens at 10 us and short 64 clocks of 4 MHz later, with 2 ns edges.
vsig sig vref 0
vinit init 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
vshort short 0 pwl(0 {vdd} 26u {vdd} 26.002u 0)
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.save v(out) v(xdut.x)
* Charges of a few fC on 100 pF decide the figure, so charge and voltage
* tolerances are tightened well below the defaults.
.options reltol=1e-5 vntol=1e-8 chgtol=1e-17
.tran 1u 10.02m

.control
run
meas tran out_before find v(out) at=9u
meas tran out_after find v(out) at=10.01m
meas tran x_after find v(xdut.x) at=10.01m
let init_step_mv = 1000 * (out_after - out_before)
let x_step_mv = 1000 * (x_after - out_before)
echo "init_step_mv = $&init_step_mv"
echo "x_step_mv = $&x_step_mv"
.endc
.end
