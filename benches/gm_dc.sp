* gm_dc: transconductance, its flatness and device headroom of lade_gm over the input range

* supply and bias
vsup vdd 0 {vdd}
iref vdd iref {iref}
xbias vdd 0 iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias
vota b_ota 0 {vdd-0.65}
vifa b_ifa 0 0.45
vifb b_ifb 0 0.45
vdac b_dac 0 0.45

* inp sits on vref and inn is swept, as the preamplifier output drives it in the channel
vinp inp 0 {vref}
vinn inn 0 {vref}
xgm inp inn outp outn vdd 0 b_gm lade_gm

* integrator nodes held by ammeters
vop outp 0 {vdd}
von outn 0 {vdd}

* Thermometer for U_t: a resistor with tc1 = 1e-3 at 1 mA reads 1 V plus 1 mV per kelvin above 27 C.
itherm 0 therm 1m
rtherm therm 0 1k tc1=1e-3

.control
op
let vsupply = v(vdd)
let vreference = v(inp)
let kelvin = 300.15 + (v(therm) - 1) / 1e-3
let ut = 8.617333e-5 * kelvin
set vsupply = "$&vsupply"
set vreference = "$&vreference"
set ut = "$&ut"
echo "temperature $&kelvin K"

* A false operating point shows as bias nodes off their levels or as current drawn from the inputs
* (tens of uA through the kit's pw2dn junction with its series resistance).
let inp_na = 1e9 * abs(i(vinp))
let inn_na = 1e9 * abs(i(vinn))
let gm_nodes_ok = (v(b_gm) ge 0.2) & (v(b_gm) le 0.8) & (v(xgm.tp) gt 0.05) & (v(xgm.tp) lt 0.3) & (v(xgm.sp) gt v(xgm.tp)) & (v(xgm.sp) lt vreference) & (v(xgm.dp) gt vreference - 0.1) & (v(xgm.dp) lt vreference + 0.3) & (inp_na lt 20) & (inn_na lt 20)
echo "input currents $&inp_na nA and $&inn_na nA"
echo "gm_nodes_ok = $&gm_nodes_ok"

let sweep_low = vreference - 0.45
let sweep_high = vreference + 0.45
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"

* outputs at the integrators' lowest level (vdd - 0.32 V, below the 0.31 V that the converter bench reads at ff_hot), then at vdd
foreach drop 32 0
  let held = $vsupply - $drop / 100
  alter vop dc = $&held
  alter von dc = $&held
  dc vinn $sweep_low $sweep_high 0.01

  * Gm = d(I(outp) - I(outn)) / d(inp - inn), sampled 10 mV apart; index 45 is zero and 5 to 85 span +/-0.4 V
  let idiff = i(von) - i(vop)
  let gm = -deriv(idiff)
  let gm_zero = gm[45]
  let gm_span = gm[5,85]
  let flat = 100 * vecmax(abs(gm_span / gm_zero - 1))

  let vds_tailp = v(xgm.tp)
  let vds_tailn = v(xgm.tn)
  let vds_tcasp = v(xgm.sp) - v(xgm.tp)
  let vds_tcasn = v(xgm.sn) - v(xgm.tn)
  let vds_inp = v(xgm.dp) - v(xgm.sp)
  let vds_inn = v(xgm.dn) - v(xgm.sn)
  let vds_casp = v(outp) - v(xgm.dp)
  let vds_casn = v(outn) - v(xgm.dn)
  let min_stackp = vecmin(v(xgm.sp)[5,85])
  let min_stackn = vecmin(v(xgm.sn)[5,85])
  let min_inp = vecmin(vds_inp[5,85])
  let min_inn = vecmin(vds_inn[5,85])
  let min_casp = vecmin(vds_casp[5,85])
  let min_casn = vecmin(vds_casn[5,85])

  * floors by device group; the swept side sets the tail stack's at the bottom and the pair's at the top
  let sides = vector(2)
  let sides[0] = min_stackp
  let sides[1] = min_stackn
  let tail_ut = vecmin(sides) / $ut
  let sides[0] = min_inp
  let sides[1] = min_inn
  let pair_ut = vecmin(sides) / $ut
  let sides[0] = min_casp
  let sides[1] = min_casn
  let cascode_ut = vecmin(sides) / $ut

  let minima = vector(9)
  let minima[0] = vecmin(vds_tailp[5,85])
  let minima[1] = vecmin(vds_tailn[5,85])
  let minima[2] = vecmin(vds_tcasp[5,85])
  let minima[3] = vecmin(vds_tcasn[5,85])
  let minima[4] = min_inp
  let minima[5] = min_inn
  let minima[6] = min_casp
  let minima[7] = min_casn
  let minima[8] = vecmin(v(b_gm)[5,85])
  let vds_ut = vecmin(minima) / $ut

  * forward bias of the pair's well to its drain and deep n-well, and input current
  let well_gap = v(inn) - v(xgm.dn)
  let input_current = abs(i(vinn))
  let well_fwd = 1e3 * vecmax(well_gap[5,85])
  let input_max = 1e9 * vecmax(input_current[5,85])
  let gm_zero_us = 1e6 * gm_zero
  set gm_{$drop} = "$&gm_zero_us"
  set flat_{$drop} = "$&flat"
  set vds_{$drop} = "$&vds_ut"
  set tail_{$drop} = "$&tail_ut"
  set pair_{$drop} = "$&pair_ut"
  set cascode_{$drop} = "$&cascode_ut"
  echo "at vdd - 0.$drop V: Gm $&gm_zero_us uS, flatness $&flat %, smallest V_DS $&vds_ut U_t"
  echo "  V_DS minima (V): tail stacks $&min_stackp $&min_stackn, pair $&min_inp $&min_inn, cascodes $&min_casp $&min_casn"
  echo "  well forward bias up to $&well_fwd mV, input current up to $&input_max nA"
  echo "  in U_t: tail stack $&tail_ut, pair $&pair_ut, cascode $&cascode_ut"
end

* Gm at the converter's lowest level; flatness and floors, the worse of the two levels
let gm_us = $gm_32
let both = vector(2)
let both[0] = $flat_32
let both[1] = $flat_0
let gm_flat_pct = vecmax(both)
let both[0] = $vds_32
let both[1] = $vds_0
let gm_vds_min_ut = vecmin(both)
let both[0] = $tail_32
let both[1] = $tail_0
let gm_tail_ut = vecmin(both)
let both[0] = $pair_32
let both[1] = $pair_0
let gm_pair_ut = vecmin(both)
let both[0] = $cascode_32
let both[1] = $cascode_0
let gm_cascode_ut = vecmin(both)
echo "gm_us = $&gm_us"
echo "gm_flat_pct = $&gm_flat_pct"
echo "gm_vds_min_ut = $&gm_vds_min_ut"
echo "gm_tail_ut = $&gm_tail_ut"
echo "gm_pair_ut = $&gm_pair_ut"
echo "gm_cascode_ut = $&gm_cascode_ut"
.endc
.end
