* offset: transconductor null and DAC current per code, lade_bias + lade_gm + lade_dac

.include @HEADER@
.include @NETLIST@

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias vdd 0 iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias

* other bias legs into the diodes they feed
xldo b_ota b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlda b_ifa b_ifa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb b_ifb b_ifb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transconductor, inp on vref as in the channel, inn swept gm_span each side
.param gm_span=0.1
.csparam gm_span={gm_span}
vinp inp 0 {vref}
vinn inn 0 {vref}
xgm inp inn ga gb vdd 0 b_gm lade_gm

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
xdac d5 d4 d3 d2 d1 d0 da db vdd 0 b_dac lade_dac

* Outputs held by ammeters at the integrators' mid level. The DAC has its own pair,
* so its current is read apart from the transconductor's.
vga ga 0 {vdd-0.125}
vgb gb 0 {vdd-0.125}
vda da 0 {vdd-0.125}
vdb db 0 {vdd-0.125}

.control
set num_threads=1
op
let vsupply = v(vdd)
let vreference = v(inp)
set vsupply = "$&vsupply"
echo "offset bias $curplot $&v(vdd) $&v(inp) $&v(b_gm) $&v(b_dac)"

* sink currents out of outp and outn over inn
let sweep_low = vreference - gm_span
let sweep_high = vreference + gm_span
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
dc vinn $sweep_low $sweep_high 0.01
let gm_p = -i(vga)
let gm_n = -i(vgb)
echo "offset sweep $curplot"
wrdata gm_sweep.txt gm_p gm_n

* DAC sink currents at code 0 and at each bit alone, one line each in dac_bits.txt
* Each unit is its own instance and each output is held by an ammeter, so a code's
* current is the sum of its bits' shares and the script builds all 64 codes from these.
set appendwrite
foreach code 0 1 2 4 8 16 32
  foreach bit 0 1 2 3 4 5
    let level = $vsupply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vb$bit dc = $&level
  end
  op
  let dac_code = $code
  let dac_p = -i(vda)
  let dac_n = -i(vdb)
  echo "offset dac $code $curplot"
  wrdata dac_bits.txt dac_code dac_p dac_n
end
.endc
.end
