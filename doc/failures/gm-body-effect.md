# Gm: pair body effect bent the transconductance

The first lade_gm had its nfet_01v8_lvt input pair with the body on vss. A .dc at tt with ideal 0.5 uA tails, inp at vref and inn swept from 0.45 to 1.35 V gave Gm of 0.575 uS at the low end rising to 0.596 uS at the high end, against 0.68 uS planned.

With the body on vss, the source follows the gate with a slope of 1/n and not 1, so the input seen by the degeneration resistor is scaled by 1/n (about 0.84). Because n falls as the source rises, Gm changed by 3.7% over the range.

Each pair device now sits in its own p-well on deep n-well with the body tied to its source. The same sweep gives 0.672 uS, flat within 0.3% for inn from 0.53 to 1.2 V, and the lowest input also leaves about 45 mV more on the tail. The layout needs the two isolated wells, and the schematic does not model the deep n-well junction.
