* offset: preamplifier output with init closed and open, its response and noise in use, lade_bias + lade_preamp

.include @HEADER@
.include @NETLIST@

* supply and bench references
vdd vdd 0 {vdd}
vrefs vref 0 {vref}
iref vdd iref {iref}
iptat vdd iptat {iptat}

* bias block, converter legs into the diodes they feed
xbias vdd 0 iref b_ota b_gm b_ifa b_ifb b_dac vth_a vth_b lade_bias
xlda b_ifa b_ifa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb b_ifb b_ifb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier, electrode at vref through its source resistance
vsig sig vref dc 0 ac 1
relec sig in 10k
vinit init 0 {vdd}
vshort short 0 {vdd}
xpre in vref amp vdd 0 iptat b_ota init short lade_preamp
cw_amp amp 0 40f

* transconductor and DAC at code 32 as the load, outputs held at the integrators' mid level
xgm vref amp ia ib vdd 0 b_gm lade_gm
vha ia 0 {vdd-0.125}
vhb ib 0 {vdd-0.125}
vd5 nd5 0 {vdd}
rd5 nd5 d5 1k
rd4 0 d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k
xdac d5 d4 d3 d2 d1 d0 ia ib vdd 0 b_dac lade_dac

* x carries femtoamps with init open, so the relative tolerance is tightened. The
* voltage tolerance stays at 1 uV: at 10 nV the open operating point of the drawn
* core did not converge at some samples, and 1 uV is far below the figures' limits.
.options reltol=1e-5 vntol=1e-6

* With init open, x and mid hang on femtoamps, and a cold start of the second .op
* can fail to converge at ff_hot. Starting both near vref lets it settle.
.nodeset v(amp)={vref} v(xpre.x)={vref} v(xpre.mid)={vref}

.control
set num_threads=1

* calibration state: init and short closed, the OTA a follower
op
let amp_mv = 1000 * (v(amp) - v(vref))
let b_ota_mv = 1000 * (v(b_ota) - v(vdd))
echo "offset closed $curplot $&amp_mv $&b_ota_mv"

* final pair: init open, short still asserted, so the element's out-side gate
* is still held on and x hangs on the x-side device alone
alter vinit dc = 0
op
let amp_mv = 1000 * (v(amp) - v(vref))
let b_ota_mv = 1000 * (v(b_ota) - v(vdd))
echo "offset final $curplot $&amp_mv $&b_ota_mv"

* in use: both open, x held by the pseudo-resistor and its junction alone
alter vshort dc = 0
op
let amp_mv = 1000 * (v(amp) - v(vref))
let b_ota_mv = 1000 * (v(b_ota) - v(vdd))
echo "offset open $curplot $&amp_mv $&b_ota_mv"

* response of amp to the electrode in use, past both corners
ac dec 20 10m 1meg
let response = v(amp) / v(in)
echo "offset ac $curplot"
wrdata ota_ac.txt response

* output noise in use, up to half the model's 10 kHz noise sampling rate
* KLU returns wrong noise, so this deck keeps ngspice's default sparse solver.
noise v(amp) vsig dec 20 0.05 5k
setplot previous
echo "offset noise $curplot"
wrdata ota_noise.txt onoise_spectrum
.endc
.end
