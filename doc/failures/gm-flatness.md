# Transconductor flatness at ss_cold

The present cell (attempt 4) has a DTMOS input pair, cascoded tails and native output cascodes driven from the inputs. Each pair device (nfet_01v8_lvt, 1000/1 in 20 fingers) has its p-well tied to its gate, which brings its gate-source drop at 0.5 uA down to 0.23 V at ss_cold. Each tail (nfet_01v8 100/10) has an nfet_01v8 1000/1 cascode on the same gate, and 382 um of res_xhigh_po (2.81 MOhm) sits between the sources. The output cascodes are two nfet_03v3_nvt 100/0.61 per side with their gates on that side's input, so the pair's drain follows its source over the whole input range. Each pair p-well sits in its own deep n-well, which is tied to the pair's drain.

The gm_dc bench holds inp at vref and sweeps inn over vref ± 0.4 V, as the preamplifier drives it in the channel, with the outputs at vdd and at vdd - 0.30 V (the integrators' lowest level, comparator overshoot included). The own row gm_flat asks for Gm within 1% of its value at zero over that range. Three own rows set the floors that a flat Gm needs, each in U_t at the corner's temperature, and gm_headroom asks for 4 U_t on every device:

| Row | Quantity | Floor |
|---|---|---|
| gm_tail_floor | voltage across the tail stack (tail and tail cascode) at the bottom of the range | 10.3 U_t |
| gm_pair_floor | pair V_DS at the top of the range | 6 U_t |
| gm_cascode_floor | output cascode V_DS, outputs down to vdd - 0.30 V | 4 U_t |
| gm_headroom | V_DS of every device | 4 U_t |

Attempt 4 meets gm_flat at all three corners and meets every row at tt and ff_hot. At ss_cold it misses gm_tail_floor (8.28 against 10.3 U_t) and meets the rest. These figures come from `signoff sim signoff/lade.toml gm_dc` at each corner on 2026-12-21:

| Corner | Gm (uS) | gm_flat (%) | Tail stack (U_t) | Pair (U_t) | Cascode (U_t) | Every device (U_t) |
|---|---|---|---|---|---|---|
| tt | 0.681 | 0.39 | 12.24 | 7.54 | 7.98 | 4.10 |
| ss_cold | 0.598 | 0.51 | 8.28 | 8.03 | 7.69 | 4.01 |
| ff_hot | 0.788 | 0.66 | 15.46 | 6.80 | 7.27 | 4.18 |
| ff, 70 C, 1.65 V | 0.788 | 0.76 | 10.40 | 6.74 | 2.25 | 2.25 |

The last line is a plain ngspice copy of the gm_dc deck with the ff_hot models at vdd = 1.65 V and vref = 0.825 V (not a signoff corner). It meets gm_flat, the tail and the pair floors and misses the cascode floor. At that crossing the top of the input range sits only 0.125 V under the integrators' lowest level, and the pair's gate-source drop is 0.14 V, so the pair and the cascode together have about 9 U_t where their floors ask for 10. No cascode gate can meet both there, and we chose to split the shortfall rather than starve the pair.

The smallest device is the tail itself, at 4.0 to 4.2 U_t. Its cascode is the same device type at 100 times its W/L, so the tail's drain sits near U_t ln(101) minus body effect, a fixed number of U_t at every corner, and the rest of the stack goes to the cascode.

The trim range holds with the DAC's replica resistor set to the new 382 um (trim at tt: 28.43 mV up, 28.42 mV down, step 0.910 mV; ss_cold 27.35, 27.35 and 0.883 mV; ff_hot 28.93, 28.93 and 0.919 mV; all from `signoff sim signoff/lade.toml trim` on 2026-12-21, outputs at vdd, vdd - 0.15 V and vdd - 0.30 V). The plain copy of the trim deck at ff, 70 C, 1.65 V gives 28.06, 28.06 and 0.892 mV.

## Attempts

| Attempt | Cell | gm_flat tt | ss_cold | ff_hot | Adopted |
|---|---|---|---|---|---|
| 1 | pair 400/1 lvt, wells on their own sources, 401 um of res_xhigh_po, cascodes with their bodies on vss, outputs down to vdd - 0.5 V | 1.19% | 16.6% | 1.44% | replaced by 3 |
| 2 | as 1, pair 400/4 with wells tapped a third of the way along three 117 um sections | 0.57% | 9.01% | 0.32% | no |
| 3 | as 1, cascodes in wells on their own sources, cascode gate a third of (vdd - two diodes) below vdd, outputs down to vdd - 0.30 V | 0.72% | 16.0% | 0.67% | replaced by 4 |
| 4 | DTMOS pair 1000/1, tails cascoded by nfet_01v8 1000/1, native cascodes 2 x 100/0.61 on the inputs, deep n-wells on the pair's drains, 382 um | 0.39% | 0.51% | 0.66% | yes |

Attempts 1, 2 and 4 come from `signoff sim signoff/lade.toml gm_dc` at each corner, attempt 2 in a separate copy of the project. Attempt 3 gave Gm of 0.684, 0.611 and 0.781 uS, its tail kept 5.08 U_t at ss_cold, and it gave 0.94% at ff, 70 C, 1.65 V.

## The tail stack floor

With a single tail the floor was 9.5 U_t on that device. The tail is now a stack, and the row measures the voltage V across the whole stack.

In weak inversion, with both bodies on vss, the EKV model gives the stack current as I_s (1 - exp(-V/U_t)), the same as for one device across V, however V is split between the two. The stack's output conductance is then (I/U_t) exp(-V/U_t). On the swept side it adds straight to Gm, so keeping it within 0.3% of Gm needs V >= U_t ln(I/(0.003 Gm U_t)). With I between 0.47 and 0.49 uA that is 9.1, 9.3 and 8.8 U_t at tt, ss_cold and ff_hot. The cascode removes the drain-induced part of the tail's output conductance, which in attempt 3 was 7% of Gm in mid-range, but not this exponential part.

We checked the number on the drawn stack with the kit's models (a plain .dc of the stack fed from b_gm, reading the rise of its output conductance above its value at the mid-range source voltage). The rise reaches 0.3% of Gm at 9.4, 10.3 and 8.4 U_t. The row takes the largest, 10.3 U_t.

## Why the tail floor still misses at ss_cold

At the bottom of the range at ss_cold (0.425 V) the DTMOS pair's source sits at 0.195 V, so the stack has 8.28 U_t. Its output conductance there rises by about 0.8% of Gm, and the measured flatness is still 0.51% because the pair's own compression bends Gm the other way at that end. Meeting 10.3 U_t needs the source 47 mV higher.

A wider DTMOS pair lowers the drop by about 18 mV for each doubling of W, so 10.3 U_t needs about 4000/1. We ran 2000/1 and 4000/1 in the cell family before attempt 4 (last row of the table at the end): they gave 9.0 and 9.8 U_t on the stack at ss_cold, and the preamplifier's loop crossover at tt fell to 16.5 and 11.7 kHz. The DTMOS length makes no difference (1000/0.5 to 1000/2 all need 0.232 to 0.235 V at 0.36 uA). A pfet_01v8_lvt follower ahead of the pair would shift its gate up by 0.34 V at ss_cold and 6 mV at ff_hot (100/1 at 50 nA, n-well on its source), where the stack floor and the pair floor together leave room for only about 0.05 to 0.14 V at ss_cold. The other way out is about 50 mV more between vss and the bottom of the input range at ss_cold, which is a change to the plan.

## Pair wells and junctions

The pair's p-well carries the input, so its junctions load the preamplifier unless their other side follows the input. We estimated each p-well at 36.2 x 54 um (the 20 fingers of 50 um and a 2 um tap ring, 1954 um2 and 180 um of perimeter) and its deep n-well at 2.5 um beyond that on every side (2430 um2, 200 um). The pair's drain follows its source through the cascode whose gate is on the input, and sits from 56 mV below the input (top of the range, ss_cold) to well above it. With the deep n-well on the drain, the p-well junction sees that small, slowly varying voltage, and the deep n-well to substrate junction loads the drain, whose cascode source has a low impedance, instead of the input.

The kit's pw2dn subcircuit gave the stability bench a false operating point (OTA gain -18.5 dB, crossover 8.8 MHz). The subcircuit has a series resistance of 900e-12 ohm divided by the area, about 5e-13 ohm here. In ngspice the junction current is then the rounding error of its internal node times a conductance of about 2e12 S. A plain .dc of the subcircuit alone between 0.05 and 0.3 V gives 15 to 120 uA in powers of two, in either direction, and with rs = 0 the currents are those of the junction. The kit's separate library has a pw2dn_noresistor model for this, but it needs corner parameters that the combined library does not define. The cell therefore carries its own diode model with the combined library's pw2dn parameters and rs = 0. The deep n-well to substrate junction uses the kit's ps2dn subcircuit as it is, because its resistive terminal is on vss.

gm_nodes now also requires less than 20 nA from each input at the operating point, besides the bias nodes. With the kit's pw2dn subcircuit in place of the cell's model, gm_dc draws 45, 61 and 94 uA from the inputs at tt, ss_cold and ff_hot and gm_nodes reads 0. trim_nodes has the same check and also read 0 at tt.

Forward bias over the range, from the gm_dc runs above (the source row from a plain copy of the deck):

| Junction | tt | ss_cold | ff_hot |
|---|---|---|---|
| p-well to drain and deep n-well (at most, mV) | 6 | 56 | -60 |
| p-well to source (mV) | 201 | 245 | 141 |
| current drawn from the swept input (at most, nA) | 0.25 | 0.05 | 2.5 |

The well to drain and deep n-well stays under 0.1 V at every corner. The source junction is forward-biased by the pair's gate-source drop, as in every DTMOS, and that junction is where the input current goes. The vertical npn of source, p-well and deep n-well, added from the kit's npn_05v5 model (290 units of 1 x 1 um, collector on the drain), changed the flatness by less than 0.001% and the input current at ff_hot by 0.03 nA (plain deck).

## Cost on the preamplifier

An AC run of the gm_dc set-up (plain deck, outputs at vdd - 0.15 V) reads the capacitance into the swept input at 10 kHz as 424, 449 and 410 fF at tt, ss_cold and ff_hot, against 151 and 142 fF for attempt 3 at tt and ss_cold. About 130 fF of that is the bootstrapped well junction (292 fF without it), and most of the rest is the pair's gate and drain side, which the drain follows with a slope of about 0.85 (the native cascode's body effect). With the deep n-well on vdd the capacitance is 890 fF.

The preamplifier benches with this cell as their load (2026-12-21):

| Figure | tt | ss_cold | Attempt 3, tt | Attempt 3, ss_cold |
|---|---|---|---|---|
| stability f_cross_hz (kHz) | 20.7 | 19.5 | 25.5 | 24.1 |
| stability pm_deg | 96.9 | 98.8 | 99.2 | 101.6 |
| stability pm_init_deg | 96.4 | 89.7 | 98.9 | 97.0 |
| preamp_ac gain_db | 39.94 | 39.92 | 39.95 | 39.92 |
| preamp_ac fhp_hz | 0.414 | 0.305 | 0.415 | 0.305 |

All of them come from `signoff sim signoff/lade.toml stability` and `preamp_ac` on 2026-12-21, the attempt 3 columns with that cell swapped back in for the run.

## What bent Gm at tt in attempt 1

We took attempt 1 apart at tt with plain .dc runs, outputs at vdd - 0.5 V. Gm rose by 0.75% at the bottom of the range and fell by 1.17% at the top.

The top end was the pair's drain. The cascode gate sat at vdd - 0.117 V and pinned both drains near 1.157 V whatever the output level, so at inn = vref + 0.4 V the swept device kept only 0.13 V (5.1 U_t). With the outputs at vdd the top end was nearly the same (-1.06%), which shows that the integrator swing was not the limit. With the cascode gate forced to vdd (0.24 V on the pair at the top), the top end came to -0.52%.

The bottom end was the tail's output conductance. A 100/10 nfet_01v8 at 0.5 uA has a g_ds of 7.3% of Gm at 0.6 V, rising to 8.6% at 0.25 V. It adds directly to Gm on the swept side, because only that side's source moves. Ideal current sources in place of the tails brought the bottom end to -0.16%. With ideal tails and the cascode gate 1 V above vdd, 0.37% remained, which is the pair's own compression and the resistor.

Attempt 3 therefore moved the cascode gate, and attempt 4 lets the drain follow the input and cascodes the tail.

## Why attempt 3 missed at ss_cold

At ss_cold the lvt pair with its wells on its sources needs 0.30 to 0.32 V of gate-source voltage at 0.5 uA, so at the bottom of the range the tail kept 0.12 V (5.1 U_t), where its g_ds was 26% of Gm against 9% in mid-range. We tried the following in plain ngspice runs and in a copy of the project before attempt 4.

| Variant | Result |
|---|---|
| Pair well tied to its gate (DTMOS), 400/1 | gm_dc gives 0.53%, 3.95% and 0.79% at tt, ss_cold and ff_hot, with the tail at 11.4, 7.5 and 14.6 U_t. |
| Pair 800/0.5 and 600/0.7 | Gm flatness 8.9% and 10.6% at ss_cold (plain deck, central differences), and 1.14% and 0.85% at ff_hot from the shorter channel at the top. |
| Pair 1000/0.15 to 1000/0.35 | Gate-source voltage no lower than 0.296 V at ss_cold. |
| nfet_03v3_nvt pair | It sits in the substrate, so the source follows the gate with a slope of 0.84 that changes by about 1% over the range. |
| Other tails (nfet_01v8 125/8 to 50/20, lvt 100/10 and 50/20) | g_ds of 7 to 15% of Gm in mid-range at ss_cold, and all rise alike below 0.25 V. |
| DTMOS 1000/1, tails cascoded by lvt 100/2, native cascodes whose gates follow the inputs through native followers, deep n-wells on the follower outputs | Gm flatness 0.43%, 0.42% and 0.71% at tt, ss_cold and ff_hot, but the lvt tail cascode keeps only 3.5 U_t at ss_cold (its drop tracks the tail's poorly over temperature), and the follower and cascode together follow the input with a slope of 0.7, which left the pair's drain 0.1 V under the input at the top of the range at ss_cold and gave 1.13% at ff, 70 C, 1.65 V (plain decks with the kit's junctions). Attempt 4 grew out of it. |
