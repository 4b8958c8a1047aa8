# Gm: cascode gate left too little headroom at ss_cold and ff_hot

The first cascode gate of lade_gm sat a fixed drop below vdd, made by a ΔV_GS follower current in a resistor ratio (0.134 V at tt, 0.131 V at ss_cold, 0.139 V at ff_hot). A headroom sweep with inp at vref, inn swept and the outputs at vdd - 0.5 V left the pair 0.10 V (4.2 U_t) at ss_cold with inn at 1.195 V, still 30 mV short of the top of the range, and left the cascodes 0.107 V (3.6 U_t) at ff_hot.

The pair's drain must sit 4 U_t above its highest source and 4 U_t below the integrator floor. That window is only about 10 U_t wide, and the gate drop that centres it is 0.07 V at ss_cold, 0.12 V at tt and 0.17 V at ff_hot. A fixed drop cannot follow that.

The gate now comes from a divider between vdd and two stacked nfet_01v8 diodes (176 um and 598 um of res_xhigh_po). The drop is a fifth of vdd less the two diodes, so it grows with the supply and shrinks as the diodes rise at the slow, cold corner (0.076, 0.117 and 0.162 V). The gm_dc bench then gives at least 4.3 U_t on every device at all three corners.
