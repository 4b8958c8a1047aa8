# Transconductor flatness at ss_cold

The gm_dc bench holds inp at vref and sweeps inn over vref ± 0.4 V, as the preamplifier drives it in the channel, with the outputs at vdd and at vdd - 0.30 V (the integrators' lowest level, comparator overshoot included). The own row gm_flat asks for Gm within 1% of its value at zero over that range. Three more own rows set the floors that a flat Gm needs, each in U_t at the corner's temperature: the tail at least 9.5 U_t at the bottom of the range, the pair at least 6 U_t at the top and the cascode at least 4 U_t.

The present cell (attempt 3) meets gm_flat and all three floors at tt and ff_hot. At ss_cold it still misses gm_flat and the tail floor.

## Attempts

| Attempt | Cell | gm_flat tt | ss_cold | ff_hot | Adopted |
|---|---|---|---|---|---|
| 1 | pair 400/1 lvt, wells on their own sources, 401 um of res_xhigh_po, cascodes with their bodies on vss, outputs down to vdd - 0.5 V | 1.19% | 16.6% | 1.44% | replaced by 3 |
| 2 | as 1, pair 400/4 with wells tapped a third of the way along three 117 um sections | 0.57% | 9.01% | 0.32% | no |
| 3 | as 1, cascodes in wells on their own sources, cascode gate a third of (vdd - two diodes) below vdd, outputs down to vdd - 0.30 V | 0.72% | 16.0% | 0.67% | yes |

Attempts 1 and 2 come from `signoff sim signoff/lade.toml gm_dc` at each corner, attempt 2 in a separate copy of the project. Attempt 3 comes from the same command on 2026-12-21, with the bench holding vdd and vdd - 0.30 V:

| Corner | Gm (uS) | gm_flat (%) | Tail (U_t) | Pair (U_t) | Cascode (U_t) | Every device (U_t) |
|---|---|---|---|---|---|---|
| tt | 0.684 | 0.72 | 9.64 | 9.67 | 8.06 | 8.06 |
| ss_cold | 0.611 | 16.0 | 5.08 | 9.95 | 8.67 | 5.08 |
| ff_hot | 0.781 | 0.67 | 13.5 | 8.71 | 6.78 | 6.78 |
| ff, 70 C, 1.65 V | 0.780 | 0.94 | 8.46 | 6.32 | 4.12 | 4.12 |

The last line is a plain ngspice copy of the gm_dc deck with the ff_hot models at vdd = 1.65 V and vref = 0.825 V (not a signoff corner). It meets gm_flat, the pair and the cascode floors and misses the tail floor.

The trim range is unchanged because the degeneration resistor is (trim at tt: 27.28 mV up, 27.28 mV down, step 0.874 mV; ss_cold 25.79, 25.78 and 0.832 mV; ff_hot 28.21, 28.21 and 0.896 mV, outputs at vdd, vdd - 0.15 V and vdd - 0.30 V). The preamplifier rows hold with this cell as its load (preamp_ac gain 39.95 dB at tt and 39.92 dB at ss_cold, stability 98.6 and 99.6 deg, 98.1 and 95.0 deg with init closed).

## What bent Gm at tt in attempt 1

We took attempt 1 apart at tt with plain .dc runs, outputs at vdd - 0.5 V. Gm rose by 0.75% at the bottom of the range and fell by 1.17% at the top.

The top end was the pair's drain. The cascode gate sat at vdd - 0.117 V and pinned both drains near 1.157 V whatever the output level, so at inn = vref + 0.4 V the swept device kept only 0.13 V (5.1 U_t). With the outputs at vdd the top end was nearly the same (-1.06%), which shows that the integrator swing was not the limit. The runs below keep the outputs at vdd. With the cascode gate forced to vdd (0.24 V on the pair at the top), the top end came to -0.52%.

The bottom end was the tail's output conductance. A 100/10 nfet_01v8 at 0.5 uA has a g_ds of 7.3% of Gm at 0.6 V, rising to 8.6% at 0.25 V. It adds directly to Gm on the swept side, because only that side's source moves. Ideal current sources in place of the tails brought the bottom end to -0.16% and Gm to 0.639 uS. With ideal tails and the cascode gate 1 V above vdd, 0.37% remained, which is the pair's own compression (by our estimate its 2nU_t/I_0 term grows from 135 to 146 kOhm at 0.4 V) and the resistor.

So attempt 3 moves the cascode gate, not the swing. The gate is now a third of (vdd - two diodes) below vdd: 0.108 V at ss_cold, 0.165 V at tt and 0.229 V at ff_hot. The cascodes sit in their own wells on their sources, which cuts their gate-source drop from about 0.52 to 0.35 V at tt and makes room for the drains between the two floors.

## Why ss_cold still misses

At ss_cold the lvt pair needs 0.30 to 0.32 V of gate-source voltage at 0.5 uA, so at the bottom of the range (0.425 V) the tail keeps 0.12 V (5.1 U_t), where its g_ds is 26% of Gm against 9% in mid-range. The tail's g_ds in this model also keeps rising well above the ideal exponential: at ss_cold it is already 1.9% of Gm above its mid-range value at 9.5 U_t. A tail floor of 9.5 U_t alone is therefore not enough at ss_cold, and Gm within 1% needs the tail at about 0.26 V (11 U_t). The top has about 0.2 V to spare there (pair 9.9 U_t, cascode 8.7 U_t).

The pair's source would have to sit about 0.14 V higher at ss_cold, which means a drop from the input to the pair's source of 0.11 to 0.165 V at ss_cold, 0.06 to 0.25 V at tt and 0.02 to 0.27 V at ff_hot. We tried the following in plain ngspice runs and in a copy of the project on 2026-12-21. None of them was adopted.

| Variant | Result |
|---|---|
| Pair well tied to its gate (DTMOS), 400/1 | gm_dc gives 0.53%, 3.95% and 0.79% at tt, ss_cold and ff_hot, with the tail at 11.4, 7.5 and 14.6 U_t. The forward-biased source junction draws up to 0.37 nA from the preamplifier output at tt and 3.8 nA at ff_hot, The well junction on the input (see the last row) is not in this run. |
| DTMOS 1000/1 | Gate-source voltage 0.235 V at ss_cold, still above the 0.20 V that the tail floor allows, with 2.5 times the gate. |
| Pair 800/0.5 and 600/0.7 | Gm flatness 8.9% and 10.6% at ss_cold (plain deck, central differences), and 1.14% and 0.85% at ff_hot from the shorter channel at the top. |
| Pair 1000/0.15 to 1000/0.35 | Gate-source voltage no lower than 0.296 V at ss_cold. |
| pfet_01v8_lvt source follower ahead of each input | Its shift falls by about 0.33 V from ss_cold to ff_hot against 0.13 V for the pair, so the net drop leaves the window at ss_cold or ff_hot. A pfet_01v8 shifts 0.65 to 0.88 V, far too much. |
| nfet_03v3_nvt pair | It sits in the substrate, so the source follows the gate with a slope of 0.84 that changes by about 1% over the range. |
| Other tails (nfet_01v8 125/8 to 50/20, lvt 100/10 and 50/20) | g_ds of 7 to 15% of Gm in mid-range at ss_cold, and all rise alike below 0.25 V. |
| Tail cascoded by an lvt 100/2 on the tail's own gate | g_ds falls to 0.2% of Gm in mid-range at ss_cold, but the pair of devices needs about 0.19 V at the bottom of the range for each to keep 4 U_t. |
| DTMOS 1000/1, cascoded tails, nfet_03v3_nvt cascodes (100/0.61) whose gates follow the inputs through nfet_03v3_nvt followers, 382 um of resistor | Gm flatness 0.43%, 0.42% and 0.71% at tt, ss_cold and ff_hot (plain deck, central differences), but the tail cascode keeps only 3.5 U_t and the tail 8.3 U_t at ss_cold. The vertical npn of source, p-well and deep n-well, added from the kit's npn_05v5 model, changed none of these figures visibly. Each pair's well then sits on an input, and the kit's p-well to deep n-well junction puts about 0.6 pF from each input to vdd (a well of about 2200 um2). With 0.6 pF capacitors standing in for that junction (the kit's junction model gave the stability bench a false operating point), the preamplifier's loop crossover fell from 25.4 to 15.7 kHz at tt. |

The rows gm_flat and gm_tail_floor stay open at ss_cold. The last variant shows that Gm itself can be held within 1% at all three corners, and that the cost lands on the preamplifier, which would have to drive about 0.6 pF more at the same crossover. The other way out is about 0.14 V more between vss and the bottom of the input range at ss_cold. Both are changes to the plan, so they need a decision there first.
