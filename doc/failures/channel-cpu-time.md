# Channel bench too slow for CI

The channel bench holds every analog block as transistors with the calibration logic running in Icarus through d_cosim, and must run at the three corners in CI. In the CI run of 2026-12-20 (a clean clone, 8 cores, 91 minutes of wall time in all) it did not finish within its 90-minute limit at tt, ss_cold or ff_hot, so the channel rows had no figure. An earlier version with 35 us windows (402 us of simulated time) did not finish within 90 minutes at tt either.

## Cause

The bench's supply came through bond-wire inductors (3 nH on vdd, 1 nH on vss, 3 nH on each path's return). The logic's output drivers switch in well under a nanosecond, and their currents rang that network, so the time step stayed small long after each logic edge. With a build of the logic that has 2 us windows, the channel ran 40 us in 496 s of CPU without the inductors, and had not reached 40 us after 21 minutes with them, with or without 0.2 to 0.3 ohm in series with each return.

Without the inductors the bench still costs 4 to 6 s of CPU per simulated microsecond: about 500 accepted time points per microsecond at about 4.7 Newton iterations each, and about 3 ms per iteration for some 430 devices. Every clock edge is a breakpoint of the transient, and the clock alone costs about 13% while it runs (15 us at tt from .op: 73 s of CPU with the clock, 64 s with it held low). The load on the machine matters as much: the same 15 us took between 73 s and 174 s depending on what else ran.

## Fix

- The channel bench runs from a resistive supply (0.5 ohm on vdd, 0.3 ohm on each path's return, 0.1 ohm on vss). The bond wires stay in pathdrift, where the coupling between the paths is the question.
- The sequence is shorter: the logic build for the channel has an 8 us settle, 5 us windows and 8 us release waits, done comes at about 75 us, and the levels at 0 mV, +4 mV and -4 mV take 71 us after that.
- The bench's clock stops after 315 periods, once the logic has gated its own clock.
- The deck uses KLU, which took 136 s for the same 15 us that took 174 s with the default solver, run side by side.

The 5 ns maximum step and Gear integration stay, because larger steps made the converter's reset latch ring into runt pulses and moved the rate difference by several kHz. A 10 ns maximum step saved only 9% of the CPU over 15 us and moved each path's period by about 0.2%.

With these changes the bench took 691 s of CPU at tt, 673 s at ss_cold and 582 s at ff_hot in single-bench runs of 2026-12-21 (`signoff sim`, two or three runs side by side), and gave 94.9, 78.9 and 117.0 Hz/uV. pathdrift, with the same solver and 25 periods a code instead of 40, took 574 s at tt.

## Again with the extracted preamplifier

When the channel configuration took the preamplifier's layout key, CI ran over its 30 minutes: `bash .ci/run` at commit 186b21f took 1941 s, with the channel bench at 1144 to 1294 s a corner and pathdrift at 1180 s, against 633 to 688 s and 588 s on the schematic. Magic writes every finger of a drawn device as a transistor of its own, and the drawn core had 235 of them against 118 in the schematic. The short polarity bench at tt shows the cost, in runs of 2026-12-21 (the three extracted runs side by side, the others alone):

| Preamplifier netlist | Transistors in the core | CPU |
|---|---|---|
| schematic | 118 | 45 s |
| extracted | 235 | 73 s |
| extracted, without its 408 wiring capacitors | 235 | 79 s |
| extracted, parallel fingers merged by hand in a copy | 86 | 33 s |

The wiring capacitance costs nothing measurable; the transistor count does. The input pair is now drawn in 4 fingers a tile instead of 12, the level shifts in one finger, the replicas in one and two, and the cascodes and the tail in one and two, which leaves 137 transistors in the extracted core. Tall tiles get a well tap on their right side, so every diffusion stays within the latch-up distance. The 1 nA sink units stay one finger each, since their ratios rest on identical units.
