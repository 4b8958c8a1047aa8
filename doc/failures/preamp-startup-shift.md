# Preamplifier: level shifts not settled when init opened

startup at tt (supplies ramped over 10 us, init opened at 200 us, short at 216 us) gave settle_us = 306. After the release, out wandered by 40 mV and then settled 14 mV below vref.

The gate of the level shifts' 20 nA PMOS sources (ptp) was discharged by a 4 nA diode and carried about 4 pF of 10/8 gates. It took more than 200 us to come down from vdd, so the shifts had not started and the element gates were still far from their levels when init opened.

The sources are now 4/2 devices and their diode is a 2/2 fed by 10 nA, so ptp settles within microseconds. The shift devices were also shortened to L = 1 to cut the capacitance that their 1 nA diodes charge. startup now gives 227 us at tt, 244 us at ss_cold and 231 us at ff_hot. The figure is set mostly by the 200 us that the bench holds init, and the output settles within about 30 us of short opening.
