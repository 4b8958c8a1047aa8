# Channel bench too slow for CI

The channel bench holds every analog block as transistors with the calibration logic running in Icarus through d_cosim, and must run at the three corners in CI. In the CI run of 2026-12-20 (a clean clone, 8 cores, 91 minutes of wall time in all) it did not finish within its 90-minute limit at tt, ss_cold or ff_hot, so the channel rows have no figure yet. An earlier version with 35 us windows (402 us of simulated time) did not finish within 90 minutes at tt either.

What was measured on the way: the first 30 us of the channel bench took 9 to 10 s of CPU per simulated microsecond (about 510 accepted time points per us and 4.5 Newton iterations per point, at about 3 ms per iteration for some 430 devices). The same core without the logic took 4.4 s/us over the 240 us of pathdrift and 6 s/us over the 75 us of power. Neither the bond-wire inductors, nor the clock's breakpoints, nor DAC code changes (about 8 s each), nor the release of init and short (same speed with and without, in a 16 us run) explain the difference, and a run of the channel with a 2-us-window build of the logic had not reached 30 us after 14 minutes. The cause is not found yet.

The 5 ns maximum step and Gear integration stay, because larger steps made the converter's reset latch ring into runt pulses and moved the rate difference by several kHz. Next steps: profile the channel with the logic at a fixed trim code, try the logic's output drivers without the bridges' 0.2 ns edges, and split the bench into a calibration run and a gain run from a saved operating point.
