# ifc: comparator offset above 0.5 mV

The comparator's input pair was sized for about 0.5 mV of threshold offset at about 45 um2 a device. With the kit's coefficient for nfet_01v8 (3.356 mV um) a 15/3 device gives 0.50 mV, which is 0.71 mV for the pair. The whole comparator comes out at about 1.4 mV (sigma), because the pfet_01v8_lvt mirror loads (10.89 mV um) dominate.

The figures below are from DC runs of the comparator alone with the kit's mismatch switch on, one seed a run, taking the input at which o1 equals d1. They are exploratory decks, not a project bench.

| Pair | Loads | Tail | Seeds | Offset sigma at tt (mV) |
|---|---|---|---|---|
| 8/2 | 4/4 | 0.5 uA | 40 | 1.7 |
| 15/3 | 4/4 | 0.5 uA | 40 | 1.5 |
| 15/3 | 8/8 | 0.5 uA | 40 | 0.9 |
| 15/3 | 6/6 | 0.5 uA | 120 | 1.2 |
| 15/3 | 6/6 | 0.75 uA | 120 | 1.4 |

## Cause

The loads' share is their threshold mismatch times gm_p/gm_n, about 0.45 here. It falls with the loads' area or with a lower W/L, and neither is free. Larger loads slow the comparator (8/8 loads gave 220 ns of dead time, see the note on the half swing). A lower W/L raises the loads' gate-source voltage, and with the common mode at vdd - 0.25 V the pair's source already sits high. At ss_cold, 3/12 loads leave d1 3 mV above the tail with iin at vdd, so the vth device already carries 0.17 uA, and with 2/16 loads the comparator reports a firing with iin at vdd.

## Effect and what was kept

The 6/6 loads and a third tail unit were kept for the delay. The threshold dividers were also widened: on res_xhigh_po_0p35 the two thresholds differed by 1.7 mV (sigma, 30 seeds), more than one comparator, and on res_xhigh_po_0p69 at the same ratio they differ by about 0.9 mV (40 seeds). The b_ifa and b_ifb legs match to 0.9% (40 seeds).

Each mV of threshold difference is 0.4% of rate. Two comparators at 1.4 mV each and the dividers together give about 2.2 mV of threshold difference (sigma), about 0.9% of rate, against the 0.4% planned for the converter. The trim covers it, since it is about 6 mV at the transconductor input. No mismatch run of the two transistor paths was made.
