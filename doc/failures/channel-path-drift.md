# Rate difference near zero input is off its line

The pathdrift bench holds both converter paths with lade_bias, lade_preamp (input shorted, init closed), lade_gm and lade_dac, an estimated 5 fF between the two integrator wires and bond-wire supplies. It sets trim codes 27, 31, 33 and 37 in turn and takes each path's rate from 40 pulse periods. At tt the rate difference was -5.4, -1.44 (31), +0.38 (33) and +4.59 kHz (37) without the coupling, and -1.07 (31) and +0.27 kHz (33) with it. The paths do not lock: the difference changes sign between codes 31 and 33 and never sits at zero. But the inner codes lie 29% of one code step off the straight line through codes 27 and 37 with the coupling, against the row's 10%.

Without the coupling the same bench gives 21%, and nearly all of it is at code 33: the step from 31 to 33 is 1.82 kHz where the line gives 2.0. Codes 31 and 33 differ in every bit, so this is the DAC's step across its middle code, about 0.2 kHz or 0.17 mV at the transconductor input. The coupling adds about 8% of a step by pulling the two rates together.

The cause of the middle-code step has not been isolated yet (unit drain voltages, switch charge or the steering inverters are the candidates, and the integration error of a 5 ns step is about 0.2 kHz in a 25 us run). The last full run of the day gave -4.37, -0.96, +0.23 and +4.15 kHz with the coupling, which puts code 33 61% of a step off the line while code 31 sits on it, so the middle-code step is the part to chase. The row stays open with one attempt recorded.
