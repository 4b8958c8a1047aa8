# Preamplifier: input offset above its budget

A mismatch run of the preamplifier alone at tt (20 fixed seeds, ideal 0.5 uA sink on b_ota, init open) gave a standard deviation of 0.91 mV for out - vref, which equals the OTA's input offset because the element carries no DC current. The budget is 0.5 mV.

Four times the input pair area (320/4) brought it to 0.54 mV, so the 160/2 pair carried about 0.85 mV of the 0.91 mV and the rest of the OTA about 0.34 mV.

The pair is now 480/4 (1920 um2 each), which gives 0.48 mV with the same seeds. The larger gates add capacitance on x, but preamp_ac still gives 39.9 dB at the three corners, the phase margin stays above 94 degrees, and the noise fell from 2.94 to 2.54 uVrms at tt.
