* ifc: one converter path at three sink currents
* Sink currents pass through a bench cascode, as lade_gm's outputs would.

vdd vdd 0 {vdd}
vifc vdd_ifc 0 {vdd}
vss vss 0 0

* bias from lade_bias; iref is drawn from the supply, b_ifa feeds the path
* through an ammeter, and the outputs left over go to fixed levels
iref vdd iref {iref}
xbias vdd vss iref b_ota b_gm b_ifa b_ifb b_dac vth vth_b lade_bias
vbif b_ifa bif 0
vota b_ota 0 {vdd}
vgm b_gm 0 0
vifb b_ifb 0 0
vdac b_dac 0 0

xifc iin vth pulse vdd_ifc vss bif lade_ifc
cload pulse 0 5f

* sink through a cascode
vcas cas_gate 0 1.0
xcas iin cas_gate cas_src vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
isink cas_src 0 dc 0.5u

* Gear damps the trapezoidal ringing seen on the reset latch.
.option method=gear

.control
set num_threads=1
save v(pulse) v(vth) v(vth_b) v(vdd) v(iin) v(bif) i(vifc) i(vbif)
let currents = vector(3)
let currents[0] = 0.26e-6
let currents[1] = 0.5e-6
let currents[2] = 0.74e-6
let periods = vector(3)
let supply = vector(3)
let thresholds = vector(3)
let lowest = vector(3)
let levels = vector(3)
let others = vector(3)
let biases = vector(3)
let k = 0
repeat 3
  let icur = currents[k]
  alter isink dc = $&icur
  let tstop = 2e-6 + 6*(0.6e-12/icur + 150e-9)
  tran 1n $&tstop 0 2n
  meas tran tfirst when v(pulse)=0.9 rise=1 td=2u
  meas tran tlast when v(pulse)=0.9 rise=5 td=2u
  meas tran iavg avg i(vifc) from=tfirst to=tlast
  meas tran ibias avg i(vbif) from=tfirst to=tlast
  meas tran vthavg avg v(vth) from=tfirst to=tlast
  meas tran vddavg avg v(vdd) from=tfirst to=tlast
  meas tran iinmin min v(iin) from=tfirst to=tlast
  meas tran vthbavg avg v(vth_b) from=tfirst to=tlast
  meas tran bifavg avg v(bif) from=tfirst to=tlast
  let span = tlast - tfirst
  let draw = ibias - iavg
  let drop = vddavg - vthavg
  set drop_run = $&drop
  let low = vddavg - iinmin
  let dropb = vddavg - vthbavg
  set low_run = $&low
  set level_run = $&iinmin
  set dropb_run = $&dropb
  set bif_run = $&bifavg
  set span_run = $&span
  set draw_run = $&draw
  setplot const
  let periods[k] = $span_run/4
  let supply[k] = $draw_run
  let thresholds[k] = $drop_run
  let lowest[k] = $low_run
  let levels[k] = $level_run
  let others[k] = $dropb_run
  let biases[k] = $bif_run
  let k = k + 1
end

* straight line of period against 1/I, intercept is the dead time
let x = 1/currents
let y = periods
let slope = (mean(x*y) - mean(x)*mean(y))/(mean(x*x) - mean(x)*mean(x))
let intercept = mean(y) - slope*mean(x)

let ifc_f_mhz = 1e-6/periods[1]
let ifc_tdead_ns = intercept*1e9
let ifc_cv_pc = slope*1e12
let ifc_idd_ua = (supply[1] - currents[1])*1e6
let ifc_vth_v = thresholds[1]
echo "ifc_f_mhz = $&ifc_f_mhz"
echo "ifc_tdead_ns = $&ifc_tdead_ns"
echo "ifc_cv_pc = $&ifc_cv_pc"
echo "ifc_idd_ua = $&ifc_idd_ua"
echo "ifc_vth_v = $&ifc_vth_v"

* lowest integrator level, comparator overshoot included, below vdd and above vss
let ifc_vmin_drop_v = vecmax(lowest)
let ifc_vmin_v = vecmin(levels)
echo "ifc_vmin_drop_v = $&ifc_vmin_drop_v"
echo "ifc_vmin_v = $&ifc_vmin_v"

* res_xhigh_po can settle into a false operating point, so check both thresholds and the bias
let vth_ok = (vecmin(thresholds) gt 0.2) & (vecmax(thresholds) lt 0.3)
let vthb_ok = (vecmin(others) gt 0.2) & (vecmax(others) lt 0.3)
let bif_ok = (vecmin(biases) gt 0.3) & (vecmax(biases) lt 1.2)
let ifc_nodes_ok = vth_ok & vthb_ok & bif_ok
echo "ifc_nodes_ok = $&ifc_nodes_ok"
.endc
.end
