# Channel bench too slow for CI

The channel bench holds every analog block as transistors with the calibration logic running in Icarus through d_cosim, and must run at the three corners in CI. In the CI run of 2026-12-20 (a clean clone, 8 cores, 91 minutes of wall time in all) it did not finish within its 90-minute limit at tt, ss_cold or ff_hot, so the channel rows have no figure yet. An earlier version with 35 us windows (402 us of simulated time) did not finish within 90 minutes at tt either.

What was measured on the way: the first 30 us of the channel bench took 9 to 10 s of CPU per simulated microsecond (about 510 accepted time points per us and 4.5 Newton iterations per point, at about 3 ms per iteration for some 430 devices). The same core without the logic took 4.4 s/us over the 240 us of pathdrift and 6 s/us over the 75 us of power. Neither the bond-wire inductors, nor the clock's breakpoints, nor DAC code changes (about 8 s each), nor the release of init and short (same speed with and without, in a 16 us run) explain the difference, and a run of the channel with a 2-us-window build of the logic had not reached 30 us after 14 minutes. The cause is not found yet.

One comparison points at the cause. With a build of the logic that has 2 us windows, so that the code changes seven times and init opens within the first 30 us, the channel ran 40 us in 496 s of CPU when the bond wires were left out (0.5 ohm returns and supply, no inductance). The same deck with the bench's bond-wire inductors (3 nH on vdd, 1 nH on vss, 3 nH on each path's return), with or without 0.2 to 0.3 ohm in series with each return, had not reached 40 us after 21 minutes. The logic's output drivers switch in well under a nanosecond, and their currents ring the supply network, so the step stays small long after each logic edge.

The 5 ns maximum step and Gear integration stay, because larger steps made the converter's reset latch ring into runt pulses and moved the rate difference by several kHz. Next steps: give the channel bench a resistive supply and keep the bond-wire network in pathdrift, where the coupling between the paths is the question, then time the bench again at three corners; failing that, split it into a calibration run and a gain run from a saved operating point.
