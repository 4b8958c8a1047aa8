# Offset before trim

The calibration has to null whatever offset the channel has at trim code 32, so the trim range must cover the spread of that offset over mismatch. The offset bench measures it one mismatch sample at a time. It is a command bench (benches/offset/run.sh) that simulates three decks on the sample's models and seed, each with its own lade_bias so that the mirror tree's mismatch counts in every part, and then benches/offset/measure.py turns their logs into figures and into the parameter file of the channel's real-number model for that sample (model.par in the run's folder). The bench prints no residual after calibration, which needs the model.

Every figure is a voltage at the transconductor input. A positive offset acts like the preamplifier output sitting above vref: it speeds up pulse_n, so the search answers it with a higher code. This is also the sign of the trim bench's null (vref less the input that nulls the current).

## Parts

| Figure | Deck | What is simulated | How it is referred to the input |
|---|---|---|---|
| ota_mv | ota.sp | Preamplifier with init and short closed, loaded by the transconductor and the DAC at code 32, .op | The output less vref, which is already the transconductor input |
| gm_mv | gm_dac.sp | Transconductor with inp at vref, outputs held at vdd - 0.125 V by ammeters, .dc of inn over vref ± 0.1 V | vref less the inn at which the differential current is zero |
| paths_mv | paths.sp | Both converter paths on b_ifa, b_ifb, vth_a and vth_b, sinking 0.5 uA each through bench cascodes, then 0.55 uA from 8 us, .tran to 14 us | Rate difference at 0.5 uA over the mean rate slope, over Gm |
| dac32_mv | gm_dac.sp | DAC on its own pair of ammeters at vdd - 0.125 V, .op at code 0 and at each bit alone, every code built from these | Differential current at code 32 over Gm |
| untrimmed_mv | | | The sum of the four parts |

The rates come from whole pulse periods, from 2 us to the step and from 1.5 us after it to the end, so the dead time and its mismatch are included. Gm is the slope over inn = vref ± 5 mV, read from the sweep's 10 mV points in the same deck as the DAC (gm_us). Each deck draws its own mismatch, bias tree included, so the parts of one sample are independent draws. The transient runs at a 1 ns step. At a quarter of that, the rate difference of tt sample 3 moved from 9.80 to 9.57 kHz and its paths_mv from -9.56 to -9.39 mV, which is small beside the spread.

The same decks give the DAC's code steps and the init difference:

| Figure | Meaning |
|---|---|
| dac_step_worst_mv, dac_step_min_mv | Widest and narrowest of the 63 code-to-code steps of the DAC's differential current, over Gm. A step is positive when the higher code sinks more from path a, so a non-monotonic step is negative. |
| init_diff_mv | Preamplifier output with init and short open (in use) less that with both closed (calibration), two .op runs with gmin = 1e-15 and reltol = 1e-5. x has the junction of the drawn enclosed gate. |

With init open, x and mid hang on femtoamps, and at a few samples (ss_cold sample 1 among the 60 of the CI run at b81bea7) no gmin or source stepping found the operating point at the configuration's 1e-15 S. The deck converges node voltages to 1 uV; at 10 nV, ss_cold sample 6 of the drawn core found no open operating point at either gmin. The bench then runs that deck again with gmin at 1e-14 S, about 0.5% of the element's conductance, and says so in the command's log; an operating point that still fails its stepping voids the run. Both states start from a nodeset near vref.

A failed simulation makes the command exit non-zero: each analysis must leave its own plot, each log is searched for simulator errors, a path must give at least three whole periods in each segment with its periods within 3% of each other, and the bias ports (b_gm and b_dac between 0.2 and 0.8 V, b_ota the same in both preamplifier states) and Gm (0.3 to 1.5 uS) must sit in their ranges.

## Model parameters

Each run also writes model.par, the parameter file that the channel's real-number model reads, one item a line. The printed figures gain_db, fhp_hz, tau_cl_us, vn_amp_uvrms, vn_in_uvrms, q_a_pc, t_a_ns, q_b_pc and t_b_ns show the same numbers in readable units.

| Key | Where it comes from |
|---|---|
| gain, fhp, tau_cl | .ac of ota.sp in use (init and short open), amp over the electrode from 10 mHz to 1 MHz at 20 points a decade. The gain is the magnitude at 10 Hz, and the corners lie 3 dB below it, as the preamplifier's gain bench reads them. tau_cl is 1/(2π f) of the upper corner, a first-order stand-in for the response to an electrode step. |
| vos_closed, vos_final, vos_open | The three operating points of ota.sp, in V: init closed; init open with short still asserted (the final pair's state); both open |
| path_a, path_b | Each path's rates at 0.5 and 0.55 uA in paths.sp, with the sinks' output capacitance that sinks.sp measures on each integrator, solved for Q and T in 1/f = Q/I + T |
| gm | The sweep of gm_dac.sp: sink currents out of outp and outn at 21 points over amp - vrgm = ±0.1 V |
| dac | The DAC's sink currents out of outp and outn at all 64 codes |
| noise_step, noise | 0.5 s of amp's noise in use at a 100 us step, from the .noise spectrum of ota.sp |
| kick, coupling | 0, not measured here; the calibration step sets coupling to the corner's phase pull of benches/phase_pull.inc |

Every DAC unit is its own instance and both outputs are held by ammeters, so each bit adds its own current to the output it steers to, whatever the other bits do. The deck therefore runs code 0 and each bit alone, and the script adds up the 64 codes. On tt sample 1 the codes built this way agreed with 64 direct operating points within 0.5 fA, under 1e-6 of the 0.68 nA mean step, and the DAC's three figures agreed to the printed digits.

The noise spectrum is .noise at amp in use from 0.05 Hz to 5 kHz at 20 points a decade, run with ngspice's default sparse solver because KLU returns wrong noise. The script gives each bin of a 105 s record at 100 us (2^20 points) the spectrum's power at a random phase, interpolating the density in log-log and holding the first point's density below 0.05 Hz, and writes the first 5000 samples. Its seed comes from the corner and the sample number, so a run repeats exactly. vn_in_uvrms, the spectrum's rms over 1 to 200 Hz over the gain at 10 Hz, came out at 2.50 to 2.70 uV in the runs below, close to the preamplifier's own noise bench.

We do not measure the phase pull between the two paths in each sample; the calibration step takes the corner's figure of the phase scan instead (benches/phase_pull.inc, which the phase scan's row phase_pull_bound guards). We tried the back end (lade_chan_back at code 32, amp held at vref through 10 kOhm, a resistive supply, path b started at four levels by .ic) on tt sample 1. It costs about 0.75 s of CPU per simulated microsecond at a 5 ns step, but at that step a path's period moves by 2 to 5 ns from cycle to cycle, and the rate difference at one starting level differed by up to 2.1 kHz from a 1 ns run, which is more than the pull itself. At 1 ns (about 2 s of CPU per microsecond) the periods are smooth, but 6 us after the start they are still settling, and path a's rate moved by 1.8 kHz with path b's start level alone. A trustworthy figure needs longer runs at the fine step, several times the bench's budget.

## Calibration

After the figures, benches/offset/calibrate.py runs the short-wait build of lade_cal against the model of the sample, with the corner's phase pull, and prints residual_mv, the offset in use at the kept code (its size, for the row; residual_signed_mv keeps the sign), beside residual_closed_mv, the residual that the code nearest the init-closed zero would leave. The residual record gives the results and the attempts.

## Results

The samples of the CI run of 2026-12-21 at commit 9e0aa79 (`bash .ci/run`, seeds 1 to 20 at each corner, the preamplifier extracted from its layout, the other blocks as schematics). The trim range is at least 26.8 mV each way at every corner in the same run (trim_up and trim_down). The worst value is the one farthest from zero, and for the code steps the widest and the narrowest. No sample needed the second run of the preamplifier deck at 1e-14 S.

### tt
| Figure | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| untrimmed_mv | -1.40 | 7.45 | 13.01 | mV |
| ota_mv | -0.05 | 0.52 | 1.05 | mV |
| gm_mv | -0.46 | 1.42 | 2.65 | mV |
| paths_mv | -0.45 | 7.11 | -13.70 | mV |
| dac32_mv | -0.43 | 0.06 | -0.54 | mV |
| init_diff_mv | 0.00 | 0.01 | 0.01 | mV |
| dac_step_worst_mv | 0.94 | 0.06 | 1.08 | mV |
| dac_step_min_mv | 0.78 | 0.08 | 0.56 | mV |

### ss_cold
| Figure | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| untrimmed_mv | -1.91 | 8.89 | 15.34 | mV |
| ota_mv | -0.03 | 0.55 | 1.10 | mV |
| gm_mv | -0.56 | 1.76 | 3.30 | mV |
| paths_mv | -0.91 | 8.49 | -15.55 | mV |
| dac32_mv | -0.42 | 0.06 | -0.53 | mV |
| init_diff_mv | 0.02 | 0.01 | 0.05 | mV |
| dac_step_worst_mv | 0.91 | 0.06 | 1.06 | mV |
| dac_step_min_mv | 0.75 | 0.08 | 0.51 | mV |

### ff_hot
| Figure | Mean | Sigma | Worst | Unit |
|---|---|---|---|---|
| untrimmed_mv | -1.23 | 6.39 | -11.94 | mV |
| ota_mv | -0.16 | 0.50 | -0.92 | mV |
| gm_mv | -0.37 | 1.08 | 1.96 | mV |
| paths_mv | -0.26 | 6.17 | -12.41 | mV |
| dac32_mv | -0.44 | 0.05 | -0.53 | mV |
| init_diff_mv | -0.10 | 0.38 | 0.74 | mV |
| dac_step_worst_mv | 0.94 | 0.05 | 1.07 | mV |
| dac_step_min_mv | 0.81 | 0.07 | 0.60 | mV |

The converter paths carry most of the spread: about 0.9% of rate (sigma) between the two paths, which is 6 to 8.5 mV at the transconductor input. Three sigma of untrimmed_mv is 22 mV at tt, 27 mV at ss_cold and 19 mV at ff_hot, so at ss_cold it reaches the trim range. init_diff is met at tt and ss_cold and missed at ff_hot, where it reaches 0.74 mV, a share of the OTA's offset that the junction at x's strip ends sets (failure note on the preamplifier's init difference).

## Run time

With the DAC built from seven operating points and the transconductor swept at 10 mV steps, a run took 29 to 35 s of CPU at tt, ss_cold and ff_hot in single-bench runs of 2026-12-21 (three samples a corner, two at a time, with other jobs on the machine): about 6.5 s for ota.sp with its .ac and .noise, 5 s for gm_dac.sp and 21 s for paths.sp. The figures of tt samples 1 and 2, run before and after the change, agree within 10 nV, and the code steps moved by up to 0.006% (50 nV) now that the DAC's currents are read with ten digits instead of six. Before the change, the numbers were these:

Single-bench runs on the circuits before the element's resize (2026-12-21):

| Corner | CPU per run, mean | CPU per run, largest | Wall time for 20 samples on two cores |
|---|---|---|---|
| tt | 41 s | 55 s | 7.2 min |
| ss_cold | 35 s | 55 s | 6.1 min |
| ff_hot | 42 s | 55 s | 7.1 min |

In the CI run named above, with every core busy, a run took 69 s of wall time on average and 94 s at most, one core each. Of a run at tt, the two operating points of the preamplifier take about 5 s, the sweep and the 64 operating points of the DAC about 18 s, and the 14 us transient of the two paths about 23 s (single runs of the decks).
