# DAC: equal steering switches made the MSB weak

In the first lade_dac every bit had the same 1/0.5 steering switches. The trim bench at tt gave a step of 0.83 mV between codes 31 and 32, while the range (29.5 mV for 63 units) implies 0.94 mV per code.

Each switch sets its bit node to vdd less its own V_GS, and that V_GS grows with the bit's current. The 32 units of bit 5 therefore saw a lower drain voltage than the single unit of bit 0 and, through their drain conductance, sank 0.4% less each. At the 31 to 32 transition this error is larger than a tenth of a step.

Switch widths now scale with the bit weight (0.42 um per unit), so every bit node sits at the same voltage. The bench then gives 27.7 mV of range and a 0.89 mV step at tt, the expected ratio of 31.5.
