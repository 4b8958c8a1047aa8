# Gm: cascode gate left too little headroom at ss_cold and ff_hot

The first cascode gate of lade_gm sat a fixed drop below vdd, made by a ΔV_GS follower current in a resistor ratio (0.134 V at tt, 0.131 V at ss_cold, 0.139 V at ff_hot). A headroom sweep with inp at vref, inn swept and the outputs at vdd - 0.5 V left the pair 0.10 V (4.2 U_t) at ss_cold with inn at 1.195 V, still 30 mV short of the top of the range, and left the cascodes 0.107 V (3.6 U_t) at ff_hot.

The pair's drain must sit above its highest source and below the integrators' lowest level, and the gate drop that centres it grows from the slow, cold corner to the fast, hot one. A fixed drop cannot follow that. The gate therefore comes from a divider between vdd and two stacked nfet_01v8 diodes, so the drop is a fraction of vdd less the two diodes. It grows with the supply and shrinks as the diodes rise at the slow, cold corner.

## Integrators down to vdd - 0.30 V

With the 0.5 V integrator swing the fraction was a fifth (176 um and 598 um of res_xhigh_po), which kept every device at 4.3 U_t or more. The same gate pinned the pair's drain near 1.16 V at tt, only 5.1 U_t above the highest source, and that cost 1.2% of flatness at the top of the range (see the note on transconductor flatness).

The integrators now stop at vdd - 0.30 V, and the floors are 6 U_t for the pair at the top of the range and 4 U_t for the cascode. The cascodes now sit in their own p-wells on deep n-well, tied to their sources, which lowers their gate-source drop from about 0.52 V to 0.35 V at tt. The divider is a third (248 um and 526 um), so the gate sits 0.108 V below vdd at ss_cold, 0.165 V at tt and 0.229 V at ff_hot (0.149 V at ff, 70 C, 1.65 V).

| Corner | Pair at the top (U_t) | Cascode, outputs at vdd - 0.30 V (U_t) |
|---|---|---|
| tt | 9.67 | 8.06 |
| ss_cold | 9.95 | 8.67 |
| ff_hot | 8.71 | 6.78 |
| ff, 70 C, 1.65 V | 6.32 | 4.12 |

The first three lines come from `signoff sim signoff/lade.toml gm_dc` at each corner on 2026-12-21, the last from a plain ngspice copy of that deck with the ff_hot models at 1.65 V. The window at that crossing is only about 0.4 U_t wider than the two floors together, so the gate has no spare there.

The plan suggests a replica of tail and pair biased near vref + 0.4 V for this gate. We kept the divider because it already lands inside the window at all four points, and because it needs no current source and no connection to inp, which the channel holds 0.3 V low during calibration.

## Replaced in attempt 4

The present cell has no cascode gate divider. Its output cascodes are native devices with their gates on the inputs, so the pair's drain follows the input rather than sitting a fixed fraction below vdd (see the note on transconductor flatness). The reason for avoiding inp no longer holds in the same way: the 0.3 V that the channel puts on inp during calibration is the mirror image of inn at vref - 0.3 V with inp at vref, which gm_dc covers. The channel bench itself was not run with this cell.
