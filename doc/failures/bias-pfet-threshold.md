# Bias: PMOS side starved with pfet_01v8

The first cut of lade_bias built its PMOS mirror (b_gm, b_ifa, b_ifb and the DAC reference) from sky130_fd_pr__pfet_01v8. An operating point at tt with the outputs held at 0.45 V delivered 11.5 nA on b_gm instead of 0.5 uA, and the cascode gate of the PMOS reference leg sat at 1 mV.

The cause is the threshold of pfet_01v8. A 4/4 diode needs about 1.07 V of source-gate voltage at 0.25 uA, so two stacked diodes do not fit in 1.8 V next to the NMOS cascode that feeds them.

We moved every PMOS of the tree to pfet_01v8_lvt, which needs about 0.53 V for the same unit. The outputs then deliver their currents within 0.1% at tt.
