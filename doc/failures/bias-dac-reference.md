# Bias: DAC reference drifted over the corners

The first DAC reference put the ΔV_GS of a 4/4 nfet_01v8 diode and a 16 times wider nfet_01v8 follower across the 2.8 MOhm res_xhigh_po replica. The trim bench gave 27.7 mV at tt, 25.2 mV at ss_cold and 31.0 mV at ff_hot.

The replica voltage of a same-type pair is close to PTAT, and with its feed current fixed by iref it rose 8% from tt to ff_hot and fell 6% to ss_cold. Gm*R and the mirror ratios add about 3% more in each direction. The rows held, but the range did not stay near 27 mV.

We replaced the follower by a 4/4 nfet_01v8_lvt, so the replica carries the difference between the two device types' gate-source voltages, about 95 mV at tt. That difference falls slightly with temperature and offsets the rest. The same bench then gave 28.0 mV at tt and 26.5 mV at ss_cold. With the DAC's reference diode then set to 30 units, it gives 27.1 mV at tt, 25.6 mV at ss_cold and 28.0 mV at ff_hot, with steps of 0.87, 0.83 and 0.89 mV.

Note that ss and ff move both device types together. A split of the two threshold implants is not covered by the corners.
