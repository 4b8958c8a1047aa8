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
| circuits as drawn (signoff/lade.toml) | 28.928 | 28.928 | at least 20 |
| res_xhigh_po at 0.90 (sweeps/r8.toml) | 28.245 | 28.2446 | at least 20 |

The range drops by 2.4%, where a unit current that ignored the resistor would have lost close to 10%, so the replica does its job, and both trim rows keep 41% of margin.

## Results

`make crossings` on 2026-12-21, on the schematics. Every row of the preamplifier, the trim DAC and the bias is met at every crossing. The transconductor misses its headroom floors at three crossings and the converter its firing rate at one, as listed under Misses below. The start-up bench meets its row everywhere but misses what it does not measure (see Start-up).

### Preamplifier

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | gain | 39.91265 dB | at least 39, at most 41 | met on the schematic |
| ss_cold_rc_low | highpass | 0.3878712 Hz | at least 0.2, at most 1 | met on the schematic |
| ss_cold_rc_low | swing | 0.486218 V | at least 0.4 | met on the schematic |
| ss_cold_rc_low | swing_decay | 0.419266 % | at most 10 | met on the schematic |
| ss_cold_rc_low | stability | 97.653 deg | at least 60 | met on the schematic |
| ss_cold_rc_low | stability_init | 85.8634 deg | at least 45 | met on the schematic |
| ff_hot_1v65_rc_low | gain | 39.86942 dB | at least 39, at most 41 | met on the schematic |
| ff_hot_1v65_rc_low | highpass | 0.5385231 Hz | at least 0.2, at most 1 | met on the schematic |
| ff_hot_1v65_rc_low | swing | 0.474797 V | at least 0.4 | met on the schematic |
| ff_hot_1v65_rc_low | swing_decay | 0.629868 % | at most 10 | met on the schematic |
| ff_hot_1v65_rc_low | stability | 96.3828 deg | at least 60 | met on the schematic |
| ff_hot_1v65_rc_low | stability_init | 95.8676 deg | at least 45 | met on the schematic |
| ff_hot_1v65_rc_high | gain | 39.88935 dB | at least 39, at most 41 | met on the schematic |
| ff_hot_1v65_rc_high | highpass | 0.4239154 Hz | at least 0.2, at most 1 | met on the schematic |
| ff_hot_1v65_rc_high | swing | 0.475567 V | at least 0.4 | met on the schematic |
| ff_hot_1v65_rc_high | swing_decay | 0.445793 % | at most 10 | met on the schematic |
| ff_hot_1v65_rc_high | stability | 97.2638 deg | at least 60 | met on the schematic |
| ff_hot_1v65_rc_high | stability_init | 97.2134 deg | at least 45 | met on the schematic |
| ff_hot_rc_high | gain | 39.89664 dB | at least 39, at most 41 | met on the schematic |
| ff_hot_rc_high | highpass | 0.411294 Hz | at least 0.2, at most 1 | met on the schematic |
| ff_hot_rc_high | swing | 0.483243 V | at least 0.4 | met on the schematic |
| ff_hot_rc_high | swing_decay | 0.485995 % | at most 10 | met on the schematic |
| ff_hot_rc_high | stability | 97.1412 deg | at least 60 | met on the schematic |
| ff_hot_rc_high | stability_init | 99.4893 deg | at least 45 | met on the schematic |

### Transconductor

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | gm_flat | 0.595286 % | at most 1 | met on the schematic |
| ss_cold_rc_low | gm_headroom | 4.01029 | at least 4 | met on the schematic |
| ss_cold_rc_low | gm_nodes | 1 | at least 1 | met on the schematic |
| ss_cold_rc_low | gm_tail_floor | 8.40797 | at least 10.3 | missed on the schematic |
| ss_cold_rc_low | gm_pair_floor | 8.03975 | at least 6 | met on the schematic |
| ss_cold_rc_low | gm_cascode_floor | 7.75511 | at least 4 | met on the schematic |
| ff_hot_1v65_rc_low | gm_flat | 0.769427 % | at most 1 | met on the schematic |
| ff_hot_1v65_rc_low | gm_headroom | 2.25569 | at least 4 | missed on the schematic |
| ff_hot_1v65_rc_low | gm_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | gm_tail_floor | 10.393 | at least 10.3 | met on the schematic |
| ff_hot_1v65_rc_low | gm_pair_floor | 6.74303 | at least 6 | met on the schematic |
| ff_hot_1v65_rc_low | gm_cascode_floor | 2.25569 | at least 4 | missed on the schematic |
| ff_hot_1v65_rc_high | gm_flat | 0.428061 % | at most 1 | met on the schematic |
| ff_hot_1v65_rc_high | gm_headroom | 2.20149 | at least 4 | missed on the schematic |
| ff_hot_1v65_rc_high | gm_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | gm_tail_floor | 10.2705 | at least 10.3 | missed on the schematic |
| ff_hot_1v65_rc_high | gm_pair_floor | 6.72859 | at least 6 | met on the schematic |
| ff_hot_1v65_rc_high | gm_cascode_floor | 2.20149 | at least 4 | missed on the schematic |
| ff_hot_rc_high | gm_flat | 0.306768 % | at most 1 | met on the schematic |
| ff_hot_rc_high | gm_headroom | 4.18276 | at least 4 | met on the schematic |
| ff_hot_rc_high | gm_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | gm_tail_floor | 15.3367 | at least 10.3 | met on the schematic |
| ff_hot_rc_high | gm_pair_floor | 6.78821 | at least 6 | met on the schematic |
| ff_hot_rc_high | gm_cascode_floor | 7.21446 | at least 4 | met on the schematic |

### Trim DAC

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | trim_up | 25.6211 mV | at least 20 | met on the schematic |
| ss_cold_rc_low | trim_down | 25.6206 mV | at least 20 | met on the schematic |
| ss_cold_rc_low | trim_sign | 1 | at least 1 | met on the schematic |
| ss_cold_rc_low | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | trim_up | 27.964 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_low | trim_down | 27.9638 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_low | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | trim_up | 29.9402 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_high | trim_down | 29.9398 mV | at least 20 | met on the schematic |
| ff_hot_1v65_rc_high | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | trim_up | 30.952 mV | at least 20 | met on the schematic |
| ff_hot_rc_high | trim_down | 30.9511 mV | at least 20 | met on the schematic |
| ff_hot_rc_high | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | trim_nodes | 1 | at least 1 | met on the schematic |
| ff_hot | trim_up | 28.928 mV | at least 20 | met on the schematic |
| ff_hot | trim_down | 28.928 mV | at least 20 | met on the schematic |
| ff_hot | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot | trim_nodes | 1 | at least 1 | met on the schematic |

### Converter

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | ifc_rate | 1.02606 MHz | at least 0.8, at most 1.1 | met on the schematic |
| ss_cold_rc_low | ifc_current | 1.13705 uA | at most 1.25 | met on the schematic |
| ss_cold_rc_low | ifc_vmin | 1.37757 V | at least 1.35 | met on the schematic |
| ss_cold_rc_low | ifc_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_low | ifc_rate | 1.08135 MHz | at least 0.8, at most 1.1 | met on the schematic |
| ff_hot_1v65_rc_low | ifc_current | 1.27813 uA | at most 1.25 | missed on the schematic |
| ff_hot_1v65_rc_low | ifc_vmin | 1.38457 V | at least 1.35 | met on the schematic |
| ff_hot_1v65_rc_low | ifc_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_rate | 0.892055 MHz | at least 0.8, at most 1.1 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_current | 1.22417 uA | at most 1.25 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_vmin | 1.39195 V | at least 1.35 | met on the schematic |
| ff_hot_1v65_rc_high | ifc_nodes | 1 | at least 1 | met on the schematic |
| ff_hot_rc_high | ifc_rate | 0.76667 MHz | at least 0.8, at most 1.1 | missed on the schematic |
| ff_hot_rc_high | ifc_current | 1.33051 uA | at most 1.25 | missed on the schematic |
| ff_hot_rc_high | ifc_vmin | 1.64966 V | at least 1.35 | met on the schematic |
| ff_hot_rc_high | ifc_nodes | 1 | at least 1 | met on the schematic |

### Bias

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ss_cold_rc_low | startup | 235.43 us | at most 500 | met on the schematic |
| ff_hot_1v65_rc_low | startup | 472.009 us | at most 500 | met on the schematic |
| ff_hot_1v65_rc_high | startup | 238.913 us | at most 500 | met on the schematic |
| ff_hot_rc_high | startup | 229.085 us | at most 500 | met on the schematic |

### Trim DAC, resistors at 0.90 (R8)

| Corner | Row | Figure | Limit | Status |
|---|---|---|---|---|
| ff_hot | trim_up | 28.245 mV | at least 20 | met on the schematic |
| ff_hot | trim_down | 28.2446 mV | at least 20 | met on the schematic |
| ff_hot | trim_sign | 1 | at least 1 | met on the schematic |
| ff_hot | trim_nodes | 1 | at least 1 | met on the schematic |

The trim table also holds the run at ff_hot on the circuits as drawn, for the comparison above.

### CPU time of each run (s)

| Bench | ss_cold_rc_low | ff_hot_1v65_rc_low | ff_hot_1v65_rc_high | ff_hot_rc_high | ff_hot |
|---|---|---|---|---|---|
| preamp_ac | 6.0 | 4.9 | 6.5 | 6.7 |  |
| stability | 7.8 | 6.6 | 8.0 | 7.2 |  |
| preamp_swing | 18.8 | 14.0 | 21.0 | 17.5 |  |
| gm_dc | 6.7 | 10.0 | 7.6 | 8.7 |  |
| trim | 9.2 | 26.6 | 31.0 | 34.2 | 31.8 |
| ifc | 22.7 | 20.6 | 17.5 | 16.8 |  |
| startup | 28.9 | 27.4 | 20.3 | 20.2 |  |
| r8_trim |  |  |  |  | 29.6 |

## Misses

**Transconductor, cascode and headroom at ff, 70 C, 1.65 V.** gm_cascode_floor and gm_headroom read 2.26 U_t with low passives and 2.20 U_t with high ones, against 4. The output cascodes are native devices with their gates on the inputs, so at the top of the input range (vref + 0.4 V = 1.225 V) their sources sit about 60 mV above it, and the integrators' lowest level (vdd - 0.30 V = 1.35 V) leaves them 65 to 67 mV. At 1.95 V the same devices keep 7.2 U_t. Gm itself stays flat (gm_flat 0.77% and 0.43%, limit 1%). The plan names this crossing as the tightest for headroom after ss_cold.

**Transconductor, tail stack at ss_cold_rc_low and ff_hot_1v65_rc_high.** gm_tail_floor reads 8.41 U_t at ss, 0 C, 1.65 V with low passives, against 10.3. The row misses at ss_cold too (8.28 U_t in a single run of gm_dc at ss_cold on the same day), so the low passives are not its cause. At ff, 70 C, 1.65 V with high passives it reads 10.27 U_t. At 1.65 V the input range sits 150 mV lower than at 1.95 V, and the tail stack loses that, which leaves 10.27 U_t there against 15.5 U_t at ff_hot.

**Converter, firing rate at ff_hot_rc_high.** ifc_rate reads 0.767 MHz against 0.8 to 1.1 MHz. Each cycle integrates 0.588 pC (ifc_cv_pc) against 0.493 pC at tt and 0.469 pC at ff_hot (single runs of ifc at those corners on the same day). The threshold is 5/36 of vdd, which is 0.270 V at 1.95 V instead of 0.249 V at 1.8 V, and at the same threshold the charge per cycle is 25% larger at the high capacitor corner than at the low one (0.588 against 0.469 pC, both at 1.95 V). Both add up at this crossing, and with 127 ns of dead time the period is 1.30 µs.

**Converter current (a row at tt).** ifc_current reads 1.278 µA at ff_hot_1v65_rc_low and 1.331 µA at ff_hot_rc_high, over the 1.25 µA that holds at tt. It reads 1.459 µA at ff_hot, where CI does not judge it either.

## Start-up

The startup bench settles within 500 µs at every crossing (472 µs at ff_hot_1v65_rc_low, under 240 µs elsewhere). That figure is the last time the output is more than 1 mV from its level at the end of the run, and the run stops at 500 µs. `make crossings` therefore also runs sweeps/startup_window.sp, the same bench over 1 ms that also prints the output against vref.

| Corner | With init closed, at 199 µs (mV) | At 500 µs (mV) | At 1 ms (mV) | Settled within 1 mV of the level at 1 ms (µs) | CPU s |
|---|---|---|---|---|---|
| tt | -0.048 | +0.6962 | +5.51 | 822.8 | 52 |
| ss_cold | -577.5 | -579.9 | -579.6 | 247.4 | 48 |
| ff_hot | -0.2604 | +0.092 | +5.57 | 649.3 | 40 |
| ss_cold_rc_low | -612.6 | -616 | -614.9 | 800.8 | 55 |
| ff_hot_1v65_rc_low | -0.2645 | +2.252 | +5.6 | 568 | 49 |
| ff_hot_1v65_rc_high | -0.2662 | +0.1856 | +5.725 | 689.2 | 46 |
| ff_hot_rc_high | -0.2623 | -0.2296 | +5.715 | 790.7 | 38 |

**The preamplifier starts up stuck at ss_cold and ss_cold_rc_low.** After the supply ramp the output sits 0.58 V (ss_cold) and 0.61 V (ss_cold_rc_low) below vref, already while init is closed, and stays there after init and short open. The startup row is met at ss_cold (242.81 µs in the CI run of 2026-12-21) because it judges only whether the output has stopped moving, not where. A channel that powers up this way would calibrate with the transconductor's input below its ±0.4 V range. A probe of the same deck at ss_cold with the element's nodes printed (2026-12-21, not kept) shows how it gets there:

| ss_cold, init closed | out (V) | x (V) | mid (V) | Element gates (V) |
|---|---|---|---|---|
| 15 µs | 0.906 | 0.865 | 0.886 | 0 |
| 30 µs | 0.646 | 0.826 | 0.780 | 0 |
| 60 µs | 0.144 | 0.831 | 0.549 | 0 |
| 199 µs | 0.247 | 0.825 | 0.638 | 0 |

While init is closed, the two PMOS of the element, gates at vss, are the only path between x and out. As the supply settles, x is still above vref and the OTA drives out down. Once out is low, the out-side device has only mid (about 0.6 V) against its gate, below its threshold at ss and 0 C, so that device is off and the loop cannot pull out back up. At tt out and x stay within 7 mV of each other through the same ramp. A PMOS-only init path cannot hold the loop closed with out near vss at the slow, cold corner. We did not try a fix, since the circuits are outside these runs.

**The output still moves after 500 µs at tt, ff_hot and the fast crossings.** Between 500 µs and 1 ms it rises by 3.3 to 5.9 mV and settles within 1 mV only after 568 to 823 µs, past the startup row's 500 µs. At ss_cold_rc_low it moves by 1.1 mV late in the window as well. The startup bench cannot see this because its window ends at its limit.

## Not run

Only the benches named above ran at the crossings. channel, power, pathdrift, polarity, logic_smoke, preamp_noise, psrr, pr_iv, init_release and preamp_release did not, and no row ran with mismatch samples.
