# model: rates 7% above the transistor chain

The first model bench run at tt put the model's rate difference above the chain's at every level, error_pct 6.9% against 3%. The paths deck that gives each path's charge Q and dead time T drove the integrators with ideal current sinks behind a 2/1 um cascode. In the channel the transconductor's native output cascodes and the DAC's switches hang 0.18 to 0.20 pF on each 2 pF integrator, so Q came out about 9% low. A fit of T from two sink currents only 10% apart also moved T by about 10 ns.

The model and offset benches now measure the sinks' output capacitance with an .ac at 1 MHz (benches/model/sinks.sp) and add it to the paths deck, and the model bench sets the two sink levels to 0.35 and 0.65 uA, which span the chain's currents. error_pct fell to 0.57% at tt.
