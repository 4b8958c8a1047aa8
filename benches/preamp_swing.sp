LADE preamplifier output swing and recovery after input steps

.include preamp_env.inc

* three cycles of a 5 mV, 100 Hz sine, then a +4 mV step at 40 ms, back to
* zero at 52 ms and a -4 mV step at 60 ms
vsig sig vref pwl(
+ 0.00m 0.0000m 0.50m 1.5451m 1.00m 2.9389m 1.50m 4.0451m 2.00m 4.7553m 2.50m 5.0000m
+ 3.00m 4.7553m 3.50m 4.0451m 4.00m 2.9389m 4.50m 1.5451m 5.00m 0.0000m 5.50m -1.5451m
+ 6.00m -2.9389m 6.50m -4.0451m 7.00m -4.7553m 7.50m -5.0000m 8.00m -4.7553m
+ 8.50m -4.0451m 9.00m -2.9389m 9.50m -1.5451m 10.00m -0.0000m 10.50m 1.5451m
+ 11.00m 2.9389m 11.50m 4.0451m 12.00m 4.7553m 12.50m 5.0000m 13.00m 4.7553m
+ 13.50m 4.0451m 14.00m 2.9389m 14.50m 1.5451m 15.00m 0.0000m 15.50m -1.5451m
+ 16.00m -2.9389m 16.50m -4.0451m 17.00m -4.7553m 17.50m -5.0000m 18.00m -4.7553m
+ 18.50m -4.0451m 19.00m -2.9389m 19.50m -1.5451m 20.00m -0.0000m 20.50m 1.5451m
+ 21.00m 2.9389m 21.50m 4.0451m 22.00m 4.7553m 22.50m 5.0000m 23.00m 4.7553m
+ 23.50m 4.0451m 24.00m 2.9389m 24.50m 1.5451m 25.00m -0.0000m 25.50m -1.5451m
+ 26.00m -2.9389m 26.50m -4.0451m 27.00m -4.7553m 27.50m -5.0000m 28.00m -4.7553m
+ 28.50m -4.0451m 29.00m -2.9389m 29.50m -1.5451m 30.00m -0.0000m 40.00m 0.0000m
+ 40.01m 4.0000m 52.00m 4.0000m 52.01m 0.0000m 60.00m 0.0000m 60.01m -4.0000m )
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.save v(out)
.tran 20u 72m

.control
run
let q = v(out)[0]

* swing about the quiescent level during the sine
meas tran out_max max v(out) from=0 to=30m
meas tran out_min min v(out) from=0 to=30m
let up = out_max - q
let down = q - out_min
let swing_v = min(up, down)
echo "swing_up_v = $&up"
echo "swing_down_v = $&down"
echo "swing_v = $&swing_v"

* Recovery over 10 ms after each step, against a constant current of
* iptat/262144 into C_B. The error is a share of the output step, so a
* collapsing element reads tens of percent.
let slope = @iptat[dc] / 262144 / 1p
meas tran pos_start find v(out) at=40.2m
meas tran pos_end find v(out) at=50.2m
meas tran neg_start find v(out) at=60.2m
meas tran neg_end find v(out) at=70.2m
let pos_step = pos_start - q
let neg_step = neg_start - q
let pos_err = 100 * abs((pos_end - pos_start) + slope * 10m * pos_step / abs(pos_step)) / abs(pos_step)
let neg_err = 100 * abs((neg_end - neg_start) + slope * 10m * neg_step / abs(neg_step)) / abs(neg_step)
echo "step_pos_v = $&pos_step"
echo "step_neg_v = $&neg_step"
let decay_pos_mv = 1000 * (pos_end - pos_start)
let decay_neg_mv = 1000 * (neg_end - neg_start)
echo "decay_pos_mv = $&decay_pos_mv"
echo "decay_neg_mv = $&decay_neg_mv"
let swing_decay_err_pct = max(pos_err, neg_err)
echo "swing_decay_err_pct = $&swing_decay_err_pct"
.endc
.end
