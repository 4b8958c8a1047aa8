# Residual offset after calibration

The residual row asks for at most 1 mV at the transconductor input after calibration, over 20 mismatch samples at each corner, from the model with its figures taken from transistor benches. The offset bench measures each sample's blocks (the preamplifier with init closed, in the final pair's state and in use, the transconductor, the DAC's codes, both converter paths and the preamplifier's noise spectrum in use), writes the model's parameter file, and runs the short-wait build of lade_cal against the model in Verilator. The model carries the two paths' phase pull of the corner (benches/phase_pull.inc, which the phase scan guards) and the sample's own noise. The residual is the offset in use at the kept code, judged after done.

## Result

The CI run of 2026-12-21 at commit a3c436c gave a worst residual of 1.944 mV at ss_cold (sample 19), with 9 of the 60 samples over 1 mV (8 at ss_cold, 1 at ff_hot), and the run at c6d86a6 gave the same figures. The row is missed and stands in signoff/pending.

The term that carries the miss is the phase pull. Near zero input the two converter paths lock over a band of rate differences of ±K (Adler), and at ss_cold K is about 2.4 kHz, three code steps. Every code whose rate difference lies inside the band counts a difference of zero over any window, so neither the search nor the final pair can tell those codes apart.

## Attempts

`make residual OFFSET_RUN=...` calibrates every sample of a run again with each attempt's build of the logic, on the same parameter files. The table is that make target on the run above; the last two lines change the model's pull only, to show what carries the miss, and are not design changes.

| Attempt | tt worst (mV) | ss_cold worst (mV) | ff_hot worst (mV) | Samples over 1 mV |
|---|---|---|---|---|
| final pair in use, 100 ms windows, no step beyond the neighbour | 1.171 | 1.944 | 1.665 | 11 of 60 |
| the design: as above, stepping on up to two more codes while the sign holds | 0.578 | 1.944 | 1.101 | 9 of 60 |
| the design with final windows of 300 ms | 1.171 | 1.976 | 0.831 | 9 of 60 |
| the design, half the phase pull | 0.506 | 0.723 | 0.831 | 0 of 60 |
| the design, no phase pull | 0.559 | 0.547 | 0.831 | 0 of 60 |

Neither the final stage nor longer windows reach the codes inside the band, while half the pull meets the row at every corner. The residual therefore waits for the repair of the paths' coupling (phase_lock, at most 10% of a code step), which would leave the pull far below half its present value.
