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

* transconductor, inp on vref as in the channel, inn swept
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

* differential sink current, outp less outn, over inn
let sweep_low = vreference - 0.1
let sweep_high = vreference + 0.1
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
dc vinn $sweep_low $sweep_high 0.005
let gm_idiff = i(vgb) - i(vga)
echo "offset sweep $curplot"
wrdata gm_sweep.txt gm_idiff

* DAC differential sink current at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  foreach bit 0 1 2 3 4 5
    let level = $vsupply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vb$bit dc = $&level
  end
  op
  let dac_idiff = i(vdb) - i(vda)
  echo "offset dac $code $curplot $&dac_idiff"
end
.endc
.end
