LADE input-referred noise, 1 to 200 Hz: preamplifier, transconductor and trim DAC

.include preamp_env.inc

vsig sig vref dc 0 ac 1
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

* differential output current of transconductor and DAC, read as a voltage
* The converter integrates this current. Its own noise is quantisation, first-order
* shaped by the counting, and is not part of this figure.
hsensep sensep 0 vgmp 1meg
hsensen sense sensep vgmn -1meg

* KLU returns wrong noise, so the sparse solver is forced here.
.options sparse

.control
op
echo "out_op_v = $&v(out)"

* preamplifier alone, at its output
noise v(out) vsig dec 20 1 200
setplot noise2
let vn_preamp_uvrms = inoise_total * 1e6
echo "vn_preamp_uvrms = $&vn_preamp_uvrms"

* whole chain up to the integrators
noise v(sense) vsig dec 20 1 200
setplot noise4
let vn_uvrms = inoise_total * 1e6
let vn_preamp = noise2.vn_preamp_uvrms
let vn_added_uvrms = sqrt(vn_uvrms*vn_uvrms - vn_preamp*vn_preamp)
echo "vn_uvrms = $&vn_uvrms"
echo "vn_added_uvrms = $&vn_added_uvrms"
.endc
.end
