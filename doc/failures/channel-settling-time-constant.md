# channel: the gain figure reads 12 to 14% low

The channel bench holds each electrode level for 30 us and reads the rates over the last 8 us. An exponential fit to the preamplifier output in the bench's own saved trajectory (sweeps/settling_fit.py) gives a closed-loop time constant of 9.9 to 10.4 us at tt, 10.0 to 11.1 us at ss_cold and 9.9 to 10.5 us at ff_hot, not the 7 us that the loop's crossover estimate gave. Each level is therefore about three time constants, the rates of its last 8 us fall 8 to 10% of each step short of settled, and the conversion gain figures read 12 to 14% low (12.5% at tt). The settled gains, about 106, 86 and 129 Hz/uV, lie inside both gain rows, like the printed ones.

Levels settled to 1% would need about 70 us each, which the channel bench's CPU time does not allow. The figure is left as printed, and the shortfall is listed with the fitted time constants.
