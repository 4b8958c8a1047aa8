# channel: the two paths pull each other's phase by one to three code steps

The phase scan holds the channel core at code 31 with init closed and starts path b at six phases against path a. The rate difference moved with the starting phase by a half-width of 1.53 kHz at tt, 2.32 kHz at ss_cold and 1.67 kHz at ff_hot, which is 157, 299 and 140% of a code step against the 10% that the residual's budget allows. A start of both paths at one level kept them firing 10 to 17 ns apart, and in a 40 us run they lingered about 7 us near 16 ns before slipping through, so at code 31 the paths sit just outside lock about three codes from the zero. At codes far from zero two phases differ by up to 2.6 kHz.

The pull runs through what the two paths share: the transconductor, the DAC, the bias lines and the supply. Earlier repairs (separate thresholds and returns, longer DAC steering switches) lowered it but did not cut it. The model carries it as an Adler term, and the offset bench's model takes it at each corner, so the residual shows its cost. Cutting the coupling in the circuits is the repair, and it is not made yet.
