# Preamplifier: the 4/1 element could not be drawn as an enclosed gate

The x-side device of the pseudo-resistor was 4/1 with x on its inner diffusion. Magic extracts an enclosed gate with W equal to the ring's mean perimeter, and the smallest ring at L = 1 um comes out near W = 6 um, so the schematic could not match any layout. The charge dummy on x had a second problem: its source and drain sit on x's diffusion, and its gate needs a contact of its own, which cannot cross the element's ring.

## What is drawn

Each element device is a 1 um gate ring around its inner diffusion (x for p_prx, mid for p_pro). The dummy sits in the middle of that diffusion as a square gate ring of side d around a contacted island of the same diffusion, 0.30 um wide. Its poly contact sits on a 0.64 um hole in the diffusion under its own gate. The inner diffusion and the island therefore touch gate edges only, and no trench sidewall. The gap between the dummy and the ring is 0.21 um on three sides and 0.29 um on the side that carries x's contacts, and the island is joined to those contacts in li.

Magic extracts the ring with W = 2(w + h) + 4L + 0.35 um, where w and h are the inner opening and 0.35 um comes from the notch where the gate leaves the outer diffusion. It extracts the dummy with W = 2d + 0.6 um and L = (d - 0.3)/2, which is the drawn gate, hole included. Both forms were checked with `signoff extract`, on a test cell of one element and then on the whole core.

A first version had the dummy as a plain square over the contact hole, with the inner diffusion on its outside only. Magic extracted that as W = 2d and L = d, about twice the gate area drawn over diffusion, so the simulated dummy would have carried twice the charge of the drawn one. The ring around an island has diffusion on both edges and extracts as drawn.

| Device | Before | Now |
|---|---|---|
| p_prx | 4/1, x diffusion 0.36 um2 | 19.23/1, x diffusion 3.30 um2 with the island, 29.12 um of gate edge |
| p_pro | 4/1 | 20.35/1, mid diffusion 3.56 um2 |
| dummy on x | 1.82/1 | 7.12/1.48 (d = 3.26 um) |
| dummy on mid | 2.0/1 | 7.68/1.62 (d = 3.54 um) |
| replicas p_xsr, p_osr | 30/1 | 55/1 |

The replica had to shrink against the element, not grow with it. Keeping the old ratio (99/1 against 13.19/1, in an earlier step) gave f_c = 0.22 Hz at tt against 0.41 Hz before, because the 4 um element sat in the kit's 3 to 5 um model bin and the 30 um replica in the wide bin. Now both are wider than 7 um and share a bin, and 55/1 gives 0.56 Hz at tt. The dummy sides were set by init_release at the three corners, with the ring opening following each dummy.

## Figures

Runs of 2026-12-21 with `signoff sim signoff/lade.toml BENCH --corner C`, on the schematic.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain (dB) | 40.00 | 39.95 | 39.95 | 39 to 41 |
| highpass (Hz) | 0.563 | 0.384 | 0.534 | 0.2 to 1 |
| noise (uVrms) | 2.54 | 2.56 | 2.55 | at most 8 |
| psrr (dB) | 85.2 | 81.1 | 84.5 | at least 60 |
| pr_current | 3.66 | 3.11 | 3.09 | at most 20 |
| pr_forward (mV) | 22.6 | 22.5 | 15.8 | at most 35 |
| init_step (mV) | -0.003 | -0.131 | +0.030 | -0.2 to +0.2 |
| swing (V) | 0.486 | 0.485 | 0.487 | at least 0.4 |
| swing_decay (%) | 0.66 | 0.54 | 0.69 | at most 10 |
| stability (deg) | 99.1 | 101.3 | 97.8 | at least 60 |
| stability_init (deg) | 100.3 | 95.9 | 99.6 | at least 45 |
| startup (us) | 241 | 250 | 432 | at most 500 |
| release_peak (V) | 0.395 | 0.392 | 0.398 | at most 0.45 |

init_step sits low at ss_cold on purpose. The drawn layout adds about 0.5 fF from the dummy gate line to x, which moves the step up by 0.10 to 0.14 mV in the extracted netlist. startup at ff_hot was 292 us with the first resized element (13.91/1) and is 432 us now. The cause has not been looked into.

## What is still open

x's diffusion is now 3.30 um2 instead of 0.36 um2, so its junction conductance at 70 C is about nine times that of the minimum diffusion in the leakage estimate for the input node. preamp_ac at ff_hot includes it through the drawn area and gives 0.53 Hz. Magic counts the x and mid diffusions twice in the extracted netlist, as described in the note "Preamplifier layout: the extraction counts x and mid twice".
