LADE preamplifier core alone: gain, high-pass corner and input-referred noise
* The core is fed from bench currents in place of the mirror tree, and the
* transconductor's input is a plain capacitor, so every device simulated here
* is in the drawn cell.

vdd vdd 0 {vdd}
vrefs vref 0 {vref}
iota b_ota 0 0.5u
iptat vdd iptat {iptat}

* transconductor input and wire, as the load of out
cload out 0 0.45p
cwire out 0 40f

vsig sig vref dc 0 ac 1
relec sig in 10k
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

* KLU returns wrong noise, so the sparse solver is forced here.
.options sparse

.control
op
echo "out_op_v = $&v(out)"
echo "b_ota_op_v = $&v(b_ota)"
ac dec 20 10m 100k
let gain = db(v(out)/v(in))
meas ac gain_db find gain at=10
let corner = gain_db - 3
meas ac fhp_hz when gain=corner cross=1
noise v(out) vsig dec 20 1 200
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
