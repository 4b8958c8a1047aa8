LADE preamplifier input-referred noise, 1 to 200 Hz

.include preamp_env.inc

vsig sig vref dc 0 ac 1
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

* KLU returns wrong noise, so the sparse solver is forced here.
.options sparse

.control
op
echo "out_op_v = $&v(out)"
noise v(out) vsig dec 20 1 200
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
