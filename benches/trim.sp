* trim: DAC trim range and step at the transconductor input, lade_bias + lade_gm + lade_dac

* supply and bias
vsup vdd 0 {vdd}
iref vdd iref {iref}
xbias vdd 0 iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias

* loads of the other bias outputs
vota b_ota 0 {vdd-0.65}
vifa b_ifa 0 0.45
vifb b_ifb 0 0.45

* transconductor, inp on vref as in the channel, inn swept
vinp inp 0 {vref}
vinn inn 0 {vref}
xgm inp inn outp outn vdd 0 b_gm lade_gm

* DAC bits through 1 kOhm source resistance
vb5 s5 0 0
vb4 s4 0 0
vb3 s3 0 0
vb2 s2 0 0
vb1 s1 0 0
vb0 s0 0 0
rb5 s5 d5 1k
rb4 s4 d4 1k
rb3 s3 d3 1k
rb2 s2 d2 1k
rb1 s1 d1 1k
rb0 s0 d0 1k
xdac d5 d4 d3 d2 d1 d0 outp outn vdd 0 b_dac lade_dac

* Integrator nodes held by ammeters, since a plain .dc has no other DC path there.
vop outp 0 {vdd}
von outn 0 {vdd}

.control
op
let vsupply = v(vdd)
let vreference = v(inp)
set vsupply = "$&vsupply"
set vreference = "$&vreference"
let sweep_low = vreference - 0.04
let sweep_high = vreference + 0.04
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"

* A false operating point of res_xhigh_po or of the well junctions shows in the bias nodes or the input current
let gm_ok = (v(b_gm) ge 0.2) & (v(b_gm) le 0.8) & (v(xgm.tp) gt 0.05) & (v(xgm.tp) lt 0.3) & (v(xgm.dp) gt vreference - 0.1) & (v(xgm.dp) lt vreference + 0.3) & (abs(i(vinn)) lt 20e-9)
let dac_ok = (v(b_dac) ge 0.2) & (v(b_dac) le 0.8) & (v(xbias.n_rep) gt 0.02) & (v(xbias.n_rep) lt 0.3)
let trim_nodes_ok = gm_ok & dac_ok
echo "trim_nodes_ok = $&trim_nodes_ok"

* null the differential current for each code over the integrators' range, overshoot included
foreach code 0 31 32 63
  foreach bit 0 1 2 3 4 5
    let level = $vsupply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vb$bit dc = $&level
  end
  foreach drop 0 16 32
    let held = $vsupply - $drop / 100
    alter vop dc = $&held
    alter von dc = $&held
    dc vinn $sweep_low $sweep_high 0.005
    let idiff = i(von) - i(vop)
    meas dc inn_null find v(inn) when idiff=0
    let null_mv = 1000 * ($vreference - inn_null)
    set null_{$code}_{$drop} = "$&null_mv"
  end
end

* The worst of the three levels is the smallest range and the largest step, since the
* residual after calibration grows with the step.
let up = vector(3)
let down = vector(3)
let step = vector(3)
let up[0] = abs($null_63_0)
let up[1] = abs($null_63_16)
let up[2] = abs($null_63_32)
let down[0] = abs($null_0_0)
let down[1] = abs($null_0_16)
let down[2] = abs($null_0_32)
let step[0] = abs($null_32_0 - $null_31_0)
let step[1] = abs($null_32_16 - $null_31_16)
let step[2] = abs($null_32_32 - $null_31_32)
let trim_up_mv = vecmin(up)
let trim_down_mv = vecmin(down)
let trim_step_mv = vecmax(step)
let sign_0 = ($null_63_0 * $null_0_0) lt 0
let sign_1 = ($null_63_16 * $null_0_16) lt 0
let sign_2 = ($null_63_32 * $null_0_32) lt 0
let trim_sign_ok = sign_0 & sign_1 & sign_2
echo "null at code 0: $null_0_0 $null_0_16 $null_0_32 mV"
echo "null at code 63: $null_63_0 $null_63_16 $null_63_32 mV"
echo "trim_up_mv = $&trim_up_mv"
echo "trim_down_mv = $&trim_down_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_sign_ok = $&trim_sign_ok"
.endc
.end
