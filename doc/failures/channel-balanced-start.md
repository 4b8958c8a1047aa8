# Converter paths stuck at the operating point

The first power run of the whole channel (lade_chan_core, 300 us at tt) did not finish within 15 minutes, and short runs of the same circuit gave rates that moved by several percent with the maximum time step. With a 20 ns step and Gear integration neither path fired at all.

The cause is the operating point. An integrate-and-fire path has a DC solution with the integrator held just below its threshold and the reset latch balanced, and ngspice starts the transient there. A small time step lets numerical noise grow until the latch falls one way, so the start time and the first periods depend on the step. A large step damps the noise and the path never leaves.

The benches that hold both paths (channel, pathdrift, power) now give the two integrator nodes distinct initial levels with .ic (vdd and vdd - 0.2 V), so both paths start at once and out of phase, and they run with Gear integration and a 5 ns maximum step. With that step the rate difference of the two paths at code 32 came out at 0.17 kHz, against several kHz of numerical error at 20 ns and 50 ns in the same 25 us run.
