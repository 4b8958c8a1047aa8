# Transconductor flatness at ss_cold

The gm_dc bench holds inp at vref and sweeps inn over vref ± 0.4 V, as the preamplifier drives it in the channel, with the outputs at vdd and at the integrators' floor of vdd - 0.5 V. The own row asks for Gm within 1% of its value at zero over that range. Two designs have been simulated, and the row is still missed at ss_cold with both.

| Attempt | Cell | tt | ss_cold | ff_hot | Adopted |
|---|---|---|---|---|---|
| 1 | pair 400/1 lvt, wells on their own sources, 401 um of res_xhigh_po | 1.19% | 16.6% | 1.44% | yes |
| 2 | pair 400/4 lvt, wells tapped a third of the way along three 117 um sections | 0.57% | 9.01% | 0.32% | no |

Both come from `signoff sim signoff/lade.toml gm_dc` at each corner, attempt 2 in a separate copy of the project. Both keep every device at 4 U_t or more and both keep the trim range (27.3 and 27.4 mV at tt, 25.8 and 25.9 mV at ss_cold).

The cause is headroom at the slow, cold, low-supply corner. From the lowest input (0.425 V) to the integrators' floor (1.15 V) the stack has the pair's gate-source drop plus only about 0.35 V, or 15 U_t at 0 C, for tail, pair and cascode. At the bottom of the range the tail keeps about 0.13 V, where a weak-inversion tail's output conductance has risen to 15 to 24% of Gm (8% at 0.4 V). Longer, wider and lvt tails all showed the same rise, and a self-cascoded tail needs about 0.19 V of its own. At ss_cold, Gm stays within 1% only down to vref - 0.285 V. At the top, the pair's drain window closes to about 5 U_t at tt and ff_hot, which costs attempt 1 its 1.2 to 1.4% there.

Attempt 2 was not adopted. It still misses at ss_cold, its four-times-larger gate lowers the preamplifier's loop crossover from 25 to 14 kHz, which slows the channel's settling after an input step, and it was not run in the channel benches. About 0.1 V of headroom is missing at ss_cold. It can only come from outside the transconductor: a smaller integrator swing with a larger C_int (same C_int V_th, so the same rate and gain) would give the cascodes room, which is a change to the converter and the bias and so to the architecture. The row stays open until then.
