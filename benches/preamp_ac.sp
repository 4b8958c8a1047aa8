LADE preamplifier gain and high-pass corner

.include preamp_env.inc

vsig sig vref dc 0 ac 1
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.control
op
* The bias block holds res_xhigh_po, which can settle at a false operating point.
* These two levels show it.
echo "out_op_v = $&v(out)"
echo "b_ota_op_v = $&v(b_ota)"
ac dec 20 10m 100k
let gain = db(v(out)/v(in))
meas ac gain_db find gain at=10
let corner = gain_db - 3
meas ac fhp_hz when gain=corner cross=1

* response for the datasheet plot
wrdata preamp_ac_response.txt gain
.endc
.end
