# Preamplifier layout: the extraction counts x and mid twice

With the extracted netlist of the drawn core, every preamplifier row holds at the three corners but one: pr_forward at ff_hot reads 44.5 mV against a limit of 35 mV. The high-pass corner at ff_hot also rises from 0.43 Hz on the schematic to 0.91 Hz, close to its limit of 1 Hz. For these runs the cell was given its layout key in a working copy of the channel configuration, which is not committed.

## Cause

Each charge dummy has its gate inside the diffusion that it serves, so that diffusion touches its gate on the outside only. Magic writes such a device with one terminal on both sides and gives the second side the whole area and perimeter of the node, on top of the share that the element and the first side already carry. The extracted netlist therefore has x at 3.97 um2 of junction instead of the drawn 1.99 um2. mid is worse, because the out-side dummy's second side takes the node's 8.77 um2 (its own 2.16 um2 and the x-side ring's 6.61 um2) into the out well, where only 2.16 um2 is drawn.

At 70 C that extra junction ties mid to out and raises its forward bias against vref. Zeroing the two dummies' areas in a copy of the extracted netlist gave 6.8 mV for pr_forward and 0.22 Hz for the high-pass corner at ff_hot. That copy is wrong the other way, since the element terminals then carry only half of each node, and it shows how much the high-pass corner at 70 C rests on junctions.

## Figures on the extracted netlist

Runs of 2026-12-21 with `signoff sim signoff/lade.toml BENCH --corner C` and the layout key added.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain (dB) | 39.94 | 39.90 | 39.92 | 39 to 41 |
| highpass (Hz) | 0.479 | 0.308 | 0.907 | 0.2 to 1 |
| noise (uVrms) | 2.56 | 2.61 | 2.55 | at most 8 |
| psrr (dB) | 82.4 | 79.7 | 81.7 | at least 60 |
| pr_current | 3.32 | 2.49 | 10.95 | at most 20 |
| pr_forward (mV) | 23.1 | 21.2 | 44.5 (missed) | at most 35 |
| init_step (mV) | +0.12 | -0.04 | +0.10 | -0.2 to +0.2 |
| swing (V) | 0.488 | 0.484 | 0.491 | at least 0.4 |
| swing_decay (%) | 1.22 | 0.93 | 2.63 | at most 10 |
| stability (deg) | 97.6 | 99.6 | 96.4 | at least 60 |
| stability_init (deg) | 99.3 | 91.3 | 99.4 | at least 45 |
| startup (us) | 248 | 258 | 388 | at most 500 |
| release_peak (V) | 0.396 | 0.391 | 0.399 | at most 0.45 |

The configuration of the core alone, signoff/lade_preamp.toml, gives core_gain of 39.94, 39.90 and 39.92 dB at tt, ss_cold and ff_hot from the same extraction.

## Attempt

A dummy drawn as a square gate ring around a contacted island of the same diffusion, with its poly contact on a hole under its own gate, has diffusion on both of its edges. On a test cell of one element (dummy side 2.8 um) Magic gave it W = 6.2 um and L = 1.25 um, which agree with the drawn gate, but it still wrote the whole x node (2.88 um2) on the dummy's second side besides the two halves on the element and the dummy's first side. The duplication comes from source and drain being one net, not from the shape, so the layout keeps the simpler dummy.

## Ways out

- Sign off on a netlist of our own (`extracted` in the cell's entry), with the drawn junction areas and Magic's capacitances. It must match the schematic and keep at least half of Magic's capacitance.
- Cancel the charge with a device whose source and drain are not both on x or mid, for example a MOS capacitor with its gate on x. That changes the circuit, and the release step would have to be set again.

Until one of these is done, the channel configuration keeps simulating the schematic of lade_preamp.
