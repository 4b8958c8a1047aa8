# Offset before trim

The calibration has to null whatever offset the channel has at trim code 32, so the trim range must cover the spread of that offset over mismatch. The offset bench measures it one mismatch sample at a time. It is a command bench (benches/offset/run.sh) that simulates three decks on the sample's models and seed, each with its own lade_bias so that the mirror tree's mismatch counts in every part, and then benches/offset/measure.py turns their logs into figures. The bench prints no residual after calibration, which needs the model.

Every figure is a voltage at the transconductor input. A positive offset acts like the preamplifier output sitting above vref: it speeds up pulse_n, so the search answers it with a higher code. This is also the sign of the trim bench's null (vref less the input that nulls the current).

## Parts

| Figure | Deck | What is simulated | How it is referred to the input |
|---|---|---|---|
| ota_mv | ota.sp | Preamplifier with init and short closed, loaded by the transconductor and the DAC at code 32, .op | The output less vref, which is already the transconductor input |
| gm_mv | gm_dac.sp | Transconductor with inp at vref, outputs held at vdd - 0.125 V by ammeters, .dc of inn over vref ± 0.1 V | vref less the inn at which the differential current is zero |
| paths_mv | paths.sp | Both converter paths on b_ifa, b_ifb, vth_a and vth_b, sinking 0.5 uA each through bench cascodes, then 0.55 uA from 8 us, .tran to 14 us | Rate difference at 0.5 uA over the mean rate slope, over Gm |
| dac32_mv | gm_dac.sp | DAC on its own pair of ammeters at vdd - 0.125 V, .op at every code | Differential current at code 32 over Gm |
| untrimmed_mv | | | The sum of the four parts |

The rates come from whole pulse periods, from 2 us to the step and from 1.5 us after it to the end, so the dead time and its mismatch are included. Gm is taken over inn = vref ± 5 mV in the same deck as the DAC (gm_us). Each deck draws its own mismatch, bias tree included, so the parts of one sample are independent draws. The transient runs at a 1 ns step. At a quarter of that, the rate difference of tt sample 3 moved from 9.80 to 9.57 kHz and its paths_mv from -9.56 to -9.39 mV, which is small beside the spread.

The same decks give the DAC's code steps and the init difference:

| Figure | Meaning |
|---|---|
| dac_step_worst_mv, dac_step_min_mv | Widest and narrowest of the 63 code-to-code steps of the DAC's differential current, over Gm. A step is positive when the higher code sinks more from path a, so a non-monotonic step is negative. |
| init_diff_mv | Preamplifier output with init and short open (in use) less that with both closed (calibration), two .op runs with gmin = 1e-15 and reltol = 1e-5. x has the junction of the drawn enclosed gate. |

A failed simulation makes the command exit non-zero: each analysis must leave its own plot, each log is searched for simulator errors, a path must give at least three whole periods in each segment with its periods within 3% of each other, and the bias ports (b_gm and b_dac between 0.2 and 0.8 V, b_ota the same in both preamplifier states) and Gm (0.3 to 1.5 uS) must sit in their ranges.

## Results

Runs of `signoff sim signoff/lade.toml offset --corner CORNER --samples 20 -j 2`, one corner at a time, on the schematics on 2026-12-21 (seeds 1 to 20). The trim range is about ±27 mV at every corner (trim_up and trim_down, 25.8 mV at the least, in the CI run of 2026-12-21).

### tt

| Figure | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| untrimmed_mv | -0.59 | 9.26 | -16.41 | mV |
| ota_mv | 0.00 | 0.40 | -0.62 | mV |
| gm_mv | 0.40 | 2.65 | -5.44 | mV |
| paths_mv | -0.57 | 7.78 | -14.94 | mV |
| dac32_mv | -0.42 | 0.06 | -0.56 | mV |

### ss_cold

| Figure | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| untrimmed_mv | -0.75 | 10.91 | -18.23 | mV |
| ota_mv | 0.01 | 0.41 | -0.64 | mV |
| gm_mv | 0.50 | 3.18 | -6.71 | mV |
| paths_mv | -0.86 | 9.12 | -16.52 | mV |
| dac32_mv | -0.40 | 0.06 | -0.54 | mV |

### ff_hot

| Figure | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| untrimmed_mv | -0.47 | 7.98 | -14.87 | mV |
| ota_mv | -0.01 | 0.39 | -0.61 | mV |
| gm_mv | 0.29 | 2.08 | -4.10 | mV |
| paths_mv | -0.31 | 6.82 | -13.66 | mV |
| dac32_mv | -0.44 | 0.06 | -0.56 | mV |

Every one of the 60 samples lies inside the trim range, the worst at -18.2 mV (ss_cold). The spread is about twice the plan's 4.9 mV, though, and three sigma (27.8 mV at tt, 32.7 mV at ss_cold, 23.9 mV at ff_hot) reaches past ±27 mV at tt and ss_cold. The converter paths are most of it. Their rate difference at equal sinks has a sigma of 7.9 to 8.4 kHz, about 0.9% of the rate against the 0.4% planned, which matches the comparator and threshold mismatch estimated in the converter's failure notes. The transconductor (2.1 to 3.2 mV) and the OTA (0.4 mV) are inside their budgets. The failure note "Offset before trim: twice the planned spread, set by the converter paths" has the details.

The DAC met its rows at every corner:

| Corner | dac_step_worst_mv (at most 1.2) | dac_step_min_mv (at least 0) | Mean of the widest step |
|---|---|---|---|
| tt | 1.116 | 0.650 | 0.935 |
| ss_cold | 1.083 | 0.599 | 0.893 |
| ff_hot | 1.117 | 0.694 | 0.954 |

The middle step (31 to 32), where every unit changes side, is off its mean step by 10 to 12% (sigma), about 0.1 mV. It is the widest step in 3 of the 20 samples at each corner.

init_diff_mv met its row at tt and missed it at ss_cold and ff_hot:

| Corner | Sigma | Worst | Outside ±0.2 mV |
|---|---|---|---|
| tt | 0.10 | -0.166 | 0 of 20 |
| ss_cold | 0.14 | -0.226 | 3 of 20 |
| ff_hot | 0.28 | -0.460 | 12 of 20 |

The difference is a fixed share k of the OTA's offset (0.25 at tt, 0.32 at ss_cold, 0.73 at ff_hot, correlation 0.98 or better), so in use the output sits at about (1 + k) times the offset that the calibration trims. The failure note "Preamplifier: the output in use moves by a share of the OTA offset" gives the cause.

## Run time

| Corner | CPU per run, mean | CPU per run, largest | Wall time for 20 samples on two cores |
|---|---|---|---|
| tt | 41 s | 55 s | 7.2 min |
| ss_cold | 35 s | 55 s | 6.1 min |
| ff_hot | 42 s | 55 s | 7.1 min |

Of a run at tt, the two operating points of the preamplifier take about 5 s, the sweep and the 64 operating points of the DAC about 18 s, and the 14 us transient of the two paths about 23 s (single runs of the decks).
