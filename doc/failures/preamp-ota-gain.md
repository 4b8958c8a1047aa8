# Preamplifier: OTA gain below 80 dB

preamp_ac gave 39.80 dB at tt where C_A/C_B sets 40 dB. With the feedback factor near 1/104, a 0.2 dB shortfall means a loop gain of about 40, so the OTA's DC gain was near 72 dB. From the operating point, each side of the output presented about 340 MOhm. The NMOS side was limited by the 4/1 cascode (gm/gds of 140) above a fold node of 2.4 MOhm, and the PMOS side by a 8/1 cascode (gm/gds of 52) over a mirror source with only 30 mV beyond its saturation voltage.

The cascodes are now 16/4 (NMOS) and 16/2 (pfet_01v8_lvt), and the PMOS cascode gate comes from a 0.5/8 diode, which gives the mirror sources 0.35 V. The stability bench reads the DC gain from the loop at 10 mHz with init closed, and gives 83.4 dB at tt, 79.9 dB at ss_cold and 84.2 dB at ff_hot. preamp_ac gives 39.95, 39.92 and 39.94 dB.
