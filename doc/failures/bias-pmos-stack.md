# Bias: stacked PMOS cascode did not fit at ss_cold

With pfet_01v8_lvt, the PMOS reference leg still used stacked diodes (bottom diode, cascode diode) fed by a cascoded NMOS unit. An operating point at ss, 1.65 V, 0 C with the outputs held at 0.3 and 0.6 V gave 0.485 uA on b_gm and 0.242 uA on b_ifa, 3% low, while tt was exact.

The two PMOS diodes took 1.36 V at ss_cold. That left 0.29 V for the NMOS cascode and its unit, which need about 0.7 V, so the NMOS unit of that leg fell out of saturation.

We changed the PMOS side to a low-voltage cascode. The reference diode's gate now takes the cascode's drain, and the cascode gates (pb) come from their own dense 0.5/20 diode fed by about 60 nA. The bottom PMOS devices run at 0.32 to 0.37 V of drain-source voltage, the reference leg keeps 1 V for its NMOS, and the PMOS outputs are within 0.6% of their targets at tt, ss_cold and ff_hot, changing by less than 0.05% between loads at 0.3 and 0.6 V.
