# Corner crossings

CI judges every row at tt, ss_cold and ff_hot. Those corners pair slow devices with cold, a low supply and high passives, and fast devices with hot, a high supply and low passives. The specification's ranges (1.65 to 1.95 V, 0 to 70 C) and the kit's process and passive corners also allow mixed cases, where a block can lose headroom or range that neither CI corner shows. We run the shortest benches of each block once at four of them, outside CI.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors | vref (V) | iptat (nA) |
|---|---|---|---|---|---|---|
| ss_cold_rc_low | ss | 1.65 | 0 | low | 0.825 | 18.201 |
| ff_hot_1v65_rc_low | ff | 1.65 | 70 | low | 0.825 | 22.865 |
| ff_hot_1v65_rc_high | ff | 1.65 | 70 | high | 0.825 | 22.865 |
| ff_hot_rc_high | ff | 1.95 | 70 | high | 0.975 | 22.865 |

iref is 500 nA at every corner, and iptat follows the temperature as at the CI corners.

## Running the crossings

sweeps/crossings.toml includes the CI configuration, so it holds every locked row, every own row and the three CI corners, and adds the four corners above. A bench at a crossing is then an ordinary single-bench run, and signoff judges each row and prints it met or missed:

```
signoff sim sweeps/crossings.toml gm_dc --corner ff_hot_1v65_rc_low
```

`make crossings` runs the scripts' own tests and then these benches at each crossing, two simulations at a time on one core each:

| Block | Benches |
|---|---|
| lade_preamp | preamp_ac, stability, preamp_swing |
| lade_gm | gm_dc |
| lade_dac | trim |
| lade_ifc | ifc |
| lade_bias | startup |

Every run keeps its log and CPU time in build/crossings/, and build/crossings/tables.md gathers signoff's row lines into the tables below. Note that `--corner` replaces a row's own corner list. ifc_current holds at tt alone, because the converter's share of the current budget is set at the typical corner, but signoff prints it at every corner it is given (a single run of ifc at ff_hot prints it missed as well). We record its figures at the crossings and do not count them as misses.

## Resistors at 70 C

ngspice drops the temperature coefficient of res_xhigh_po (-2.3e-3/K at 1700 Ω/sq), so silicon has about 10% less resistance at 70 C than the ff_hot runs. The DAC's unit current comes from a fixed voltage across a replica of the degeneration resistor, so the trim range should not care. To check this, `make crossings` writes a copy of the circuits to build/r8/ in which every res_xhigh_po of lade_bias and lade_gm has 0.90 of its length: the degeneration resistor, its replica and the four legs of the threshold dividers, whose ratios do not change. The resistor's heads and its 0.06 µm length offset are below 0.1% of these resistors, so 0.90 of the length is 0.90 of the resistance. sweeps/r8.toml holds the locked and own rows with its schematics taken from that copy, and trim runs on it at ff_hot. The product circuits are not touched.

| Run at ff_hot | trim_up (mV) | trim_down (mV) | Limit (mV) |
|---|---|---|---|
| circuits as drawn (signoff/lade.toml) | 28.303 | 28.303 | at least 20 |
| res_xhigh_po at 0.90 (sweeps/r8.toml) | 27.630 | 27.631 | at least 20 |

The range drops by 2.4%, where a unit current that ignored the resistor would have lost close to 10%, so the replica does its job, and both trim rows keep 38% of margin.

## Results

`make crossings` on 2026-12-21 at commit 9e0aa79, with the preamplifier extracted from its layout (each element device two straight fingers, off gates along mid) and the other blocks as schematics. An earlier run of the same day, on the circuits before the element was resized, found the preamplifier stuck at start-up at ss_cold; that case is described under Start-up. A run on the element's gate rings (schematic) read the high-pass corner at 0.196 Hz at ff_hot_rc_high, which the off gates along mid have removed (0.615 Hz here). Misses are listed under Misses below.

### Preamplifier

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | gain | 39.95381 dB | at least 39, at most 41 | met on the schematic |
| ss_cold_rc_low | highpass | 0.4515204 Hz | at least 0.2, at most 1 | met on the schematic |
| ss_cold_rc_low | swing | 0.485875 V | at least 0.4 | met on the schematic |
| ss_cold_rc_low | swing_decay | 0.815308 % | at most 10 | met on the schematic |
| ss_cold_rc_low | stability | 96.4051 deg | at least 60 | met on the schematic |
| ss_cold_rc_low | stability_init | 79.7499 deg | at least 45 | met on the schematic |
| ff_hot_1v65_rc_low | gain | 39.92329 dB | at least 39, at most 41 | met on the schematic |
| ff_hot_1v65_rc_low | highpass | 0.7968361 Hz | at least 0.2, at most 1 | met on the schematic |
| ff_hot_1v65_rc_low | swing | 0.472294 V | at least 0.4 | met on the schematic |
| ff_hot_1v65_rc_low | swing_decay | 0.499927 % | at most 10 | met on the schematic |
| ff_hot_1v65_rc_low | stability | 95.3534 deg | at least 60 | met on the schematic |
| ff_hot_1v65_rc_low | stability_init | 97.2637 deg | at least 45 | met on the schematic |
| ff_hot_1v65_rc_high | gain | 39.93458 dB | at least 39, at most 41 | met on the schematic |
| ff_hot_1v65_rc_high | highpass | 0.6335007 Hz | at least 0.2, at most 1 | met on the schematic |
| ff_hot_1v65_rc_high | swing | 0.473581 V | at least 0.4 | met on the schematic |
| ff_hot_1v65_rc_high | swing_decay | 0.293285 % | at most 10 | met on the schematic |
| ff_hot_1v65_rc_high | stability | 96.1293 deg | at least 60 | met on the schematic |
| ff_hot_1v65_rc_high | stability_init | 98.1801 deg | at least 45 | met on the schematic |
| ff_hot_rc_high | gain | 39.95105 dB | at least 39, at most 41 | met on the schematic |
| ff_hot_rc_high | highpass | 0.6149653 Hz | at least 0.2, at most 1 | met on the schematic |
| ff_hot_rc_high | swing | 0.482909 V | at least 0.4 | met on the schematic |
| ff_hot_rc_high | swing_decay | 0.481543 % | at most 10 | met on the schematic |
| ff_hot_rc_high | stability | 96.0057 deg | at least 60 | met on the schematic |
| ff_hot_rc_high | stability_init | 99.5735 deg | at least 45 | met on the schematic |

### Transconductor

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | gm_flat | 0.800621 % | at most 1 | met on the schematic |
| ss_cold_rc_low | gm_headroom | 4.01137 | at least 4 | met on the schematic |
| ss_cold_rc_low | gm_nodes | 1 | at least 1 | met on the schematic |
| ss_cold_rc_low | gm_tail_floor | 8.46549 | at least 10.3 | missed on the schematic |
| ss_cold_rc_low | gm_pair_floor | 7.9724 | at least 6 | met on the schematic |
| ss_cold_rc_low | gm_cascode_floor | 7.00149 | at least 4 | met on the schematic |
| ff_hot_1v65_rc_low | gm_flat | 1.07681 % | at most 1 | missed on the schematic |
| ff_hot_1v65_rc_low | gm_headroom | 1.7347 | at least 4 | missed on the schematic |
| ff_hot_1v65_rc_low | gm_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | gm_tail_floor | 10.446 | at least 10.3 | met on the schematic |
| ff_hot_1v65_rc_low | gm_pair_floor | 6.61592 | at least 6 | met on the schematic |
| ff_hot_1v65_rc_low | gm_cascode_floor | 1.7347 | at least 4 | missed on the schematic |
| ff_hot_1v65_rc_high | gm_flat | 0.611667 % | at most 1 | met on the schematic |
| ff_hot_1v65_rc_high | gm_headroom | 1.68112 | at least 4 | missed on the schematic |
| ff_hot_1v65_rc_high | gm_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | gm_tail_floor | 10.3064 | at least 10.3 | met on the schematic |
| ff_hot_1v65_rc_high | gm_pair_floor | 6.59606 | at least 6 | met on the schematic |
| ff_hot_1v65_rc_high | gm_cascode_floor | 1.68112 | at least 4 | missed on the schematic |
| ff_hot_rc_high | gm_flat | 0.395777 % | at most 1 | met on the schematic |
| ff_hot_rc_high | gm_headroom | 4.183 | at least 4 | met on the schematic |
| ff_hot_rc_high | gm_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | gm_tail_floor | 15.3726 | at least 10.3 | met on the schematic |
| ff_hot_rc_high | gm_pair_floor | 6.73228 | at least 6 | met on the schematic |
| ff_hot_rc_high | gm_cascode_floor | 6.61642 | at least 4 | met on the schematic |

### Trim DAC

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | trim_up | 25.0932 mV | at least 20 | met on the schematic |
| ss_cold_rc_low | trim_down | 25.0929 mV | at least 20 | met on the schematic |
| ss_cold_rc_low | trim_sign | 1 | at least 1 | met on the schematic |
| ss_cold_rc_low | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | trim_up | 27.3531 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_low | trim_down | 27.3529 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_low | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | trim_up | 29.3032 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_high | trim_down | 29.3028 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_high | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | trim_up | 30.3 mV | at least 20 | met on the schematic |
| ff_hot_rc_high | trim_down | 30.2997 mV | at least 20 | met on the schematic |
| ff_hot_rc_high | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot | trim_up | 28.303 mV | at least 20 | met on the schematic |
| ff_hot | trim_down | 28.3033 mV | at least 20 | met on the schematic |
| ff_hot | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot | trim_nodes | 1 | at least 1 | met on the schematic |

### Converter

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | ifc_rate | 1.02579 MHz | at least 0.8, at most 1.1 | met on the schematic |
| ss_cold_rc_low | ifc_current | 1.13663 uA | at most 1.25 | met on the schematic |
| ss_cold_rc_low | ifc_vmin | 1.37737 V | at least 1.35 | met on the schematic |
| ss_cold_rc_low | ifc_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | ifc_rate | 1.08134 MHz | at least 0.8, at most 1.1 | met on the schematic |
| ff_hot_1v65_rc_low | ifc_current | 1.27765 uA | at most 1.25 | missed on the schematic |
| ff_hot_1v65_rc_low | ifc_vmin | 1.38457 V | at least 1.35 | met on the schematic |
| ff_hot_1v65_rc_low | ifc_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_rate | 0.892055 MHz | at least 0.8, at most 1.1 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_current | 1.22417 uA | at most 1.25 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_vmin | 1.39195 V | at least 1.35 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | ifc_rate | 0.76631 MHz | at least 0.8, at most 1.1 | missed on the schematic |
| ff_hot_rc_high | ifc_current | 1.38124 uA | at most 1.25 | missed on the schematic |
| ff_hot_rc_high | ifc_vmin | 1.64966 V | at least 1.35 | met on the schematic |
| ff_hot_rc_high | ifc_nodes | 1 | at least 1 | met on the schematic |

### Bias

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | startup | 319.799 us | at most 500 | met on the schematic |
| ss_cold_rc_low | startup_level | -0.8807 mV | at least -5, at most 5 | met on the schematic |
| ff_hot_1v65_rc_low | startup | 471.838 us | at most 500 | met on the schematic |
| ff_hot_1v65_rc_low | startup_level | -0.2625 mV | at least -5, at most 5 | met on the schematic |
| ff_hot_1v65_rc_high | startup | 411.696 us | at most 500 | met on the schematic |
| ff_hot_1v65_rc_high | startup_level | -0.2645 mV | at least -5, at most 5 | met on the schematic |
| ff_hot_rc_high | startup | 277.91 us | at most 500 | met on the schematic |
| ff_hot_rc_high | startup_level | -0.2614 mV | at least -5, at most 5 | met on the schematic |

### Trim DAC, resistors at 0.90 (R8)

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ff_hot | trim_up | 27.63 mV | at least 20 | met on the schematic |
| ff_hot | trim_down | 27.6306 mV | at least 20 | met on the schematic |
| ff_hot | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot | trim_nodes | 1 | at least 1 | met on the schematic |

### CPU time of each run (s)

| Bench | ss_cold_rc_low | ff_hot_1v65_rc_low | ff_hot_1v65_rc_high | ff_hot_rc_high | ff_hot |
|---|---|---|---|---|---|
| preamp_ac | 13.0 | 13.8 | 13.2 | 13.1 |  |
| stability | 13.2 | 13.8 | 15.3 | 12.9 |  |
| preamp_swing | 25.4 | 25.2 | 29.0 | 29.6 |  |
| gm_dc | 10.4 | 10.6 | 8.5 | 11.2 |  |
| trim | 11.9 | 31.9 | 32.6 | 33.6 | 32.1 |
| ifc | 22.4 | 23.7 | 21.2 | 19.1 |  |
| startup | 33.1 | 36.6 | 43.5 | 34.4 |  |
| r8_trim |  |  |  |  | 31.9 |

## Misses

**Transconductor, Gm flatness and cascode headroom at ff, 70 C, 1.65 V.** gm_flat reads 1.08% with low passives (0.61% with high ones), and gm_cascode_floor and gm_headroom read 1.73 and 1.68 U_t against 4. The output cascodes are native devices with their gates on the inputs, so at the top of the input range (vref + 0.4 V = 1.225 V) their sources sit above it, and the integrators' lowest level leaves them about 50 mV. At 1.95 V the same devices keep 6.6 U_t. The lower degeneration (345 um against 382 um) gives the pair's own compression more weight, which takes gm_flat over 1% at this crossing. This is finding T1 of the third review.

**Transconductor, tail stack at ss_cold_rc_low.** gm_tail_floor reads 8.47 U_t at ss, 0 C, 1.65 V with low passives, against 10.3. The row misses at ss_cold too (8.31 U_t), so the low passives are not its cause.

**Converter, firing rate at ff_hot_rc_high.** ifc_rate reads 0.766 MHz against 0.8 to 1.1 MHz. The threshold is 5/36 of vdd, which is 0.270 V at 1.95 V instead of 0.249 V at 1.8 V, and at the same threshold the charge per cycle is 25% larger at the high capacitor corner than at the low one. Both add up at this crossing, and with about 127 ns of dead time the period is 1.30 us.

**Converter current (a row at tt).** ifc_current reads 1.278 uA at ff_hot_1v65_rc_low and 1.381 uA at ff_hot_rc_high, over the 1.25 uA that holds at tt. CI does not judge it away from tt.

## Start-up

The startup bench settles within 500 us at every crossing (472 us at ff_hot_1v65_rc_low) and now also checks the output against vref just before init opens (row startup_level, within 0.9 mV everywhere). That figure's time is the last time the output is more than 1 mV from its level at the end of the run, and the run stops at 500 us. `make crossings` therefore also runs sweeps/startup_window.sp, the same bench over 1 ms.

| Corner | With init closed, at 199 us (mV) | At 500 us (mV) | At 1 ms (mV) | Settled within 1 mV of the level at 1 ms (us) |
|---|---|---|---|---|
| tt | -0.087 | +6.29 | +11.68 | 805 |
| ss_cold | -0.900 | +5.15 | +6.98 | 821 |
| ff_hot | -0.259 | +6.40 | +10.91 | 609 |
| ss_cold_rc_low | -0.881 | +6.26 | +10.46 | 943 |
| ff_hot_1v65_rc_low | -0.263 | +8.61 | +10.87 | 546 |
| ff_hot_1v65_rc_high | -0.265 | +5.23 | +10.27 | 659 |
| ff_hot_rc_high | -0.261 | +3.80 | +9.84 | 735 |

**The first cut's element stuck at ss_cold.** In the earlier run of the day, with the element's x-side device at 4/1, the output sat 0.58 V (ss_cold) and 0.61 V (ss_cold_rc_low) below vref after the supply ramp, already while init was closed, and stayed there. While init is closed, the two PMOS of the element, gates at vss, are the only path between x and out. As the supply settled, x was still above vref and the OTA drove out down. Once out was low, the out-side device had only mid (about 0.6 V) against its gate, below its threshold at ss and 0 C, so the loop could not pull out back up. The element that followed kept the loop closed at every corner above: its x-side fingers are each 19.23/1, because while init is closed only the first finger joins x to mid, and the startup bench's row startup_level would catch a stuck start.

**The output still moves after 500 us.** Between 500 us and 1 ms it rises by 1.8 to 6.0 mV and settles within 1 mV only after 546 to 943 us, past the startup row's 500 us. The startup bench cannot see this because its window ends at its limit.

## Not run

Only the benches named above ran at the crossings. channel, power, pathdrift, polarity, logic_smoke, preamp_noise, psrr, pr_iv, init_release and preamp_release did not, and no row ran with mismatch samples.
