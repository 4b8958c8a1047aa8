# Preamplifier layout: the extraction counts x and mid twice

With the extracted netlist of the drawn core, every preamplifier row holds at the three corners but one: pr_forward at ff_hot reads 48.2 mV against a limit of 35 mV. The high-pass corner at ff_hot also rises from 0.53 Hz on the schematic to 0.96 Hz, close to its limit of 1 Hz. For these runs the cell was given its layout key in a working copy of the channel configuration, which is not committed.

## Cause

Each charge dummy has its source and drain on the diffusion that it serves. Magic shares the node's area and perimeter between the element's terminal and the dummy's first terminal, and then writes the whole node again on the dummy's second terminal. The extracted netlist therefore has x at 6.51 um2 of junction instead of the drawn 3.30 um2. mid is worse, because the out-side dummy's second terminal takes the whole node, 12.08 um2 (its own 3.56 um2 and the x-side ring's 8.52 um2), into the out well, where only 3.56 um2 is drawn.

At 70 C that extra junction ties mid to out and raises its forward bias against vref. With the first dummy shape, zeroing the two dummies' areas in a copy of the extracted netlist gave 6.8 mV for pr_forward and 0.22 Hz for the high-pass corner at ff_hot. That copy is wrong the other way, since the element terminals then carry only half of each node, and it shows how much the high-pass corner at 70 C rests on junctions.

The first dummy was a plain square over its contact hole, with diffusion on its outside only. The drawn one is a gate ring around a contacted island, with diffusion on both edges. It extracts with its drawn W and L, but the node is still written twice, so the duplication comes from source and drain being one net and not from the shape.

## Figures on the extracted netlist

Runs of 2026-12-21 with `signoff sim signoff/lade.toml BENCH --corner C` and the layout key added.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain (dB) | 39.96 | 39.90 | 39.92 | 39 to 41 |
| highpass (Hz) | 0.493 | 0.310 | 0.958 | 0.2 to 1 |
| noise (uVrms) | 2.56 | 2.61 | 2.55 | at most 8 |
| psrr (dB) | 82.4 | 79.7 | 81.6 | at least 60 |
| pr_current | 3.49 | 2.51 | 13.12 | at most 20 |
| pr_forward (mV) | 23.6 | 21.2 | 48.2 (missed) | at most 35 |
| init_step (mV) | +0.14 | -0.03 | +0.12 | -0.2 to +0.2 |
| swing (V) | 0.490 | 0.482 | 0.492 | at least 0.4 |
| swing_decay (%) | 1.47 | 1.04 | 3.23 | at most 10 |
| stability (deg) | 97.5 | 99.5 | 96.3 | at least 60 |
| stability_init (deg) | 99.6 | 91.5 | 99.4 | at least 45 |
| startup (us) | 251 | 258 | 441 | at most 500 |
| release_peak (V) | 0.396 | 0.391 | 0.399 | at most 0.45 |

The configuration of the core alone, signoff/lade_preamp.toml, gives core_gain of 39.96, 39.90 and 39.92 dB at tt, ss_cold and ff_hot from the same extraction.

## Ways out

- Sign off on a netlist of our own (`extracted` in the cell's entry), with the drawn junction areas and Magic's capacitances. It must match the schematic and keep at least half of Magic's capacitance.
- Cancel the charge with a device whose source and drain are not both on x or mid, for example a MOS capacitor with its gate on x. That changes the circuit, and the release step would have to be set again.

Until one of these is done, the channel configuration keeps simulating the schematic of lade_preamp.

## Fix

The dummies now lie between two different nodes, the contacted inner strip and an uncontacted strip that the dummy joins to it in use (x and xd, mid and midd). Magic then gives each strip its drawn area once: in the extraction of 2026-12-21 x carries 5.77 um² and 39.06 um of perimeter over its two terminals, as drawn. With the preamplifier's layout key in signoff/lade.toml, pr_forward reads 21.9, 22.0 and 6.8 mV at tt, ss_cold and ff_hot (limit 35), and every other preamplifier row holds at the three corners on the extracted core.
