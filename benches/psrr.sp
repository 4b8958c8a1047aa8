LADE preamplifier supply rejection at 50 Hz, referred to the input

.include preamp_env.inc

vsig sig vref dc 0 ac 1
vinit init 0 0
vshort short 0 0
xdut in vref out vdd 0 iptat b_ota init short lade_preamp

.control
op
echo "out_op_v = $&v(out)"

* signal path
ac lin 1 50 50
let a_in = mag(v(out)/v(sig))

* same run with the ripple on vdd alone
alter vsig ac = 0
alter vdd ac = 1
ac lin 1 50 50
let a_vdd = mag(v(out))

let psrr_db = 20 * log10(ac1.a_in / a_vdd)
let a_in_db = 20 * log10(ac1.a_in)
echo "a_in_db = $&a_in_db"
echo "psrr_db = $&psrr_db"
.endc
.end
