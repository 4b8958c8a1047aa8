# ifc: dead time grew with the half swing

With C_int at 2 pF and a 0.25 V swing, the ramp at the comparator input is half as steep as in the first cut (0.25 V/us at 0.5 uA). The comparator then takes longer to pull o1 far enough to trip the level restore, and the dead time rose well above the first cut's 93 to 108 ns.

The first version with the larger comparator (input pair 15/3, pfet_01v8_lvt loads 8/8, two tail units) missed ifc_rate in the ifc bench: 0.778 MHz with 220 ns of dead time at tt and 0.748 MHz with 232 ns at ss_cold. The first cut's comparator (8/2 pair, 4/4 loads) gave 126 ns at tt at the new swing, so about 25 ns comes from the slower ramp alone.

## Cause

After the crossing the pair's imbalance current grows linearly with time, and o1 must fall about 0.6 V (to about 1.2 V at tt) before xmfp passes the 0.25 uA of xmfn. The delay therefore goes as the square root of C_o1 times that swing over gm times the ramp rate. Halving the ramp adds about 40%, and the larger loads add their gate charge at d1 and their drain capacitance at o1.

## Fix and attempts

The loads are now 6/6, the tail has a third unit (0.75 uA), and xmfp is 1/0.7 instead of 1/1. The b_ifa and b_ifb legs, first drawn as 4/16 units, gave only 0.22 uA, and at the intended 0.25 uA the dead time fell by another 10 ns. The ifc bench of 2026-12-21 gives:

| Corner | Dead time (ns) | Rate at 0.5 uA (MHz) |
|---|---|---|
| tt | 132 | 0.893 |
| ss_cold | 140 | 0.851 |
| ff_hot | 128 | 0.936 |

The rate row is met at every corner, but the dead time is still 30 to 35 ns above the first cut. With I0*T_dead/(C_int*V_th) at 0.134 instead of 0.100, the conversion gain is about 6% lower than with the first cut's dead time.

These variants were run in the same bench at tt, with the bias legs still at 0.22 uA, and were not kept. The first three still had xmfp at 1/1, and the 4/4 loads cost about 0.4 mV more of offset (see the note on the comparator offset).

| Variant | Dead time at tt (ns) |
|---|---|
| 8/8 loads, three tail units | 183 |
| 4/8 loads, three tail units | 164 |
| 4/4 loads, three tail units | 125 |
| xmfp 2/1 or 4/1 | 156, 164 |
| xmfp 0.42/0.5 or 0.6/0.5 (more leakage at ff_hot) | 142, 138 |
| fire pulls o1 down through a 0.25 uA limited NMOS | 177 |
| input pair 11/4 | 143 |

A faster comparator needs more tail current, and ifc_current (1.19 of 1.25 uA at tt) leaves no room for another unit.
