LADE pseudo-resistor I-V, current reaching x

.include preamp_env.inc

* x is held at vref through an ammeter and out is swept about it. The OTA
* output is overdriven by vout, which it can only push microamps against.
vsig sig vref 0
vinit init 0 0
vshort short 0 0
vout out vref 0
vx vref xdut.x 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.control
op
echo "x_op_v = $&v(xdut.x)"
dc vout -0.4 0.4 10m
let ix = i(vx)
let imax = vecmax(abs(ix))
let unit = @iptat[dc] / 262144
let ratio = imax / unit
echo "pr_imax_ratio = $&ratio"
let ineg = ix[0] / unit
let ipos = ix[length(ix)-1] / unit
echo "pr_ineg_ratio = $&ineg"
echo "pr_ipos_ratio = $&ipos"

* forward bias of mid against each well. Only x's well (vref) matters to x:
* carriers injected into the out-side well cannot reach x's diffusion.
let fwd_x = vecmax(v(xdut.mid) - v(vref))
let fwd_out = vecmax(v(xdut.mid) - v(out))
let fwd_x_mv = fwd_x*1e3
let fwd_out_mv = fwd_out*1e3
echo "pr_fwd_x_mv = $&fwd_x_mv"
echo "pr_fwd_out_mv = $&fwd_out_mv"
.endc
.end
