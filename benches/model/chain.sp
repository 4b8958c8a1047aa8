* model: the back end from the transconductor input, stepped through the levels, lade_chan_back

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/lade_chan.spice

* resistive supply and separate returns for the two paths
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
csoc vdd 0 200p
rreta vssa 0 0.3
rretb vssb 0 0.3
rret vss 0 0.1

* reference input on vref, bias current
vrefs nref 0 {vref}
rrg nref vrgm 1k
iref vdd iref {iref}

* The preamplifier's closed loop presents 5.2 Mohm up to its 15 kHz corner and
* about 1.5 pF above it (C_B, its output and the wire). The source keeps the
* 1.5 pF, which is what the resets kick against, and takes 330 kohm in place of
* the 5.2 Mohm, so each level settles within its 6 us and the impedance at the
* paths' 1 MHz stays within 6% of the preamplifier's.
vamp nlevel 0 pwl(@LEVELS@)
ramp nlevel amp 330k
camp amp 0 1.5p

* the OTA's bias leg into the diode it feeds
xldo b_ota b_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* trim bus at code 32 through 1 kOhm
vd5 nd5 0 {vdd}
rd5 nd5 d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k

xback amp vrgm iref b_ota d5 d4 d3 d2 d1 d0 pulse_p pulse_n vdd vss vssa vssb lade_chan_back

* the logic's input load on the pulse lines
cpp pulse_p 0 5f
cpn pulse_n 0 5f

* distinct start levels, so the .op's balanced state is left at once
.ic v(xback.ia)={vdd-0.02} v(xback.ib)={vdd-0.2}
.option method=gear
.option klu

.control
set num_threads=1
save v(pulse_p) v(pulse_n) v(amp) v(vrgm) v(vdd)
tran @STEP@ @STOP@ 0 @STEP@
let vsupply = v(vdd)[0]
echo "model chain $curplot $&vsupply"
wrdata chain_pulses.txt v(pulse_p) v(pulse_n) v(amp) v(vrgm)
.endc
.end
