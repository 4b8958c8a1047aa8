# Preamplifier: the 4/1 element could not be drawn as an enclosed gate

The x-side device of the pseudo-resistor was 4/1 with x on its inner diffusion. Magic extracts an enclosed gate with W equal to the ring's mean perimeter, and the smallest ring at L = 1 um comes out near W = 6 um, so the schematic could not match any layout. The charge dummy on x had a second problem: its source and drain sit on x's diffusion, and a gate there needs its own contact, which cannot cross the element's ring.

## What is drawn

Each element device is a 1 um gate ring around its inner diffusion (x for p_prx, mid for p_pro). The dummy's gate is a square in the middle of that diffusion, over a 0.64 um hole in the diffusion where its poly contact sits on field. The inner diffusion therefore touches gate edges only, and no trench sidewall. The gap between the dummy and the ring is 0.21 um on three sides and 0.29 um on the side that carries x's contact.

Magic extracts the ring with W = 2(w + h) + 4L + 0.35 um, where w and h are the inner opening and 0.35 um comes from the notch where the gate leaves the outer diffusion. It extracts the dummy, whose gate has one diffusion edge only, as W = 2d and L = d for a square of side d. Both forms were checked with `signoff extract`, first on a test cell of one element and dummy and then on the whole core.

| Device | Before | Now |
|---|---|---|
| p_prx | 4/1, x diffusion 0.36 um2 | 13.91/1, x diffusion 1.99 um2, 17.28 um of gate edge |
| p_pro | 4/1 | 14.67/1, mid diffusion 2.16 um2 |
| dummy on x | 1.82/1 | 3.86/1.93 (d = 1.93 um) |
| dummy on mid | 2.0/1 | 4.24/2.12 (d = 2.12 um) |
| replicas p_xsr, p_osr | 30/1 | 40/1 |

The replica had to shrink against the element, not grow with it. At the old ratio (99/1 against 13.19/1) preamp_ac gave f_c = 0.22 Hz at tt against 0.41 Hz before, because the 4 um element sat in the kit's 3 to 5 um model bin and the 30 um replica in the wide bin. Now both are wider than 7 um and share a bin. With 40/1 the corner is 0.58 Hz at tt. The dummy sides were set by init_release at the three corners, with the ring opening following each dummy.

## Figures

Runs of 2026-12-21 with `signoff sim signoff/lade.toml BENCH --corner C`, on the schematic.

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| gain (dB) | 39.99 | 39.94 | 39.95 | 39 to 41 |
| highpass (Hz) | 0.580 | 0.397 | 0.431 | 0.2 to 1 |
| pr_current | 3.75 | 3.22 | 3.16 | at most 20 |
| pr_forward (mV) | 22.5 | 22.4 | 11.8 | at most 35 |
| init_step (mV) | +0.007 | -0.119 | +0.045 | -0.2 to +0.2 |
| swing (V) | 0.486 | 0.485 | 0.486 | at least 0.4 |
| swing_decay (%) | 0.67 | 0.47 | 0.51 | at most 10 |
| stability (deg) | 99.1 | 101.4 | 97.8 | at least 60 |
| stability_init (deg) | 100.1 | 95.6 | 99.6 | at least 45 |
| release_peak (V) | 0.395 | 0.392 | 0.397 | at most 0.45 |

## What is still open

x's diffusion is now 1.99 um2 instead of 0.36 um2, so its junction conductance at 70 C is about five times that of the minimum diffusion in the leakage estimate for the input node. preamp_ac at ff_hot includes it through the drawn area and still gives 0.43 Hz.

Magic's form for the dummies gives a W times L about twice the gate area that is drawn over diffusion (7.45 um2 against 3.42 um2 on x). The simulated dummy therefore carries about twice the channel charge of the drawn one, and init_step on silicon would come out as if the dummies were half their size. A fix would be a dummy whose gate has two diffusion edges, which the enclosed x diffusion does not allow, or a dummy checked against a hand-written model of the drawn gate area. Until then the offset bench with init open remains the real check.
