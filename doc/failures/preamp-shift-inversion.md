# Preamplifier: high-pass corner did not track over corners

The first level shifts used pfet_01v8_lvt followers and diodes with the element in pfet_01v8_lvt too. pr_iv gave a peak current of 4.5 times iptat/262144 at tt and 61 times at ff_hot, and preamp_ac gave f_c = 0.50 Hz at tt and 5.6 Hz at ff_hot. At ff_hot the sparse lvt diodes carried their current at a source-gate voltage of 31 mV. A diode whose drain-source voltage is below about 4 U_t is not saturated, so its voltage no longer followed the logarithm of the current density.

Moving the shifts and the element to pfet_01v8 fixed that, but tt and ff_hot still differed by a factor of 7. The followers ran at 5 nA per square, in moderate inversion, and the sinks were NMOS mirrors of different widths (0.42, 0.5 and 4 um) whose ratios moved by up to 30% between corners. Since the shift has three stages, the cube of each ratio error reaches the element.

The shifts now use weak-inversion devices (50/1 followers at 19 nA, 50/1 diodes at 1 nA) and every sink is built from the same 1/8 nfet_01v8 unit. pr_iv gives 2.8, 2.5 and 3.2 and preamp_ac gives 0.41, 0.30 and 0.53 Hz at tt, ss_cold and ff_hot.
