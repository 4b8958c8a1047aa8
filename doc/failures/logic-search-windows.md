# logic: the search lost codes at the ss_cold count slope

The logic bench's search cases failed once the model ran at the ss_cold count slope of 0.63 kHz a code. With a zero at code 49.5 and pulse_n started 0.75 of a period late, the first window (0.1 ms, at code 32) read a count difference of 0 where 1.1 counts were due, so the code stayed at 32, and the remaining steps (8, 4, 2 and 1) could reach only 47. The kept code was 48, 1.5 steps from the zero.

The cause is the count's error. The window starts and ends on pulse_p edges, but pulse_n's edges come through the same two-flip-flop synchroniser as whole clocks, so the count of pulse_n is off by up to 1.25, not 1. In a 0.1 ms window one count is 16 codes at ss_cold, and the plan's windows (0.1, 0.2, 0.4, 0.8 and 1 ms) had been sized for a steeper slope.

Each search window now holds 1.25 counts within the step it decides, at the slowest slope: 1, 1, 1, 1.5 and 3 ms for the steps 16, 8, 4, 2 and 1. A zero read as no count then lies within the reach of the steps left, and a count of the wrong sign needs a zero within half a code of the window's code. The search takes 7.5 ms in place of 2.5 ms, against a calibration of about 1.2 s.
