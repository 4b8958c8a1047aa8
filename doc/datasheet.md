# LADE read-out channel datasheet

LADE amplifies an AC-coupled electrode signal of up to ±4 mV by 100, converts it to a differential current and turns that current into two pulse streams whose rate difference is the sample. A start-up calibration trims the channel's offset with a 6-bit current DAC. All figures below come from simulation in ngspice with the sky130A models. The preamplifier core is drawn, and every bench simulates it from the netlist extracted from its layout. The other blocks are simulated on their schematics. The residual offset after calibration, the calibration time and the conversion nonlinearity come from the real-number model of the channel (doc/model.md), whose parameters the benches take from transistor runs at the same corner; the model's agreement with the transistors is a row of its own.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.8 V (1.65 to 1.95 V) | analog blocks and logic |
| vssa, vssb | supply | 0 V | own returns of the two converter paths |
| in | input | vref ± 4 mV | electrode, through its source resistance (10 kΩ in the benches) |
| vref | input | vdd/2 | mid-rail reference: OTA input and the pseudo-resistor's x-side well |
| vrgm | input | vref | reference input of the transconductor, tied to vref in use |
| iref | input | 500 nA into the pin | reference current of the mirror tree |
| iptat | input | 20 nA at 300.15 K into the pin, proportional to absolute temperature | bias of the pseudo-resistor's replica |
| clk, rst_n | input | CMOS, 4 MHz | clock and reset of the calibration logic |
| pulse_p, pulse_n | output | CMOS, one short pulse per firing | about 0.80 MHz each at zero input and trim code 32 (power bench at tt, CI run of 2026-12-21 at commit 9e0aa79, preamplifier extracted) |
| done | output | CMOS | calibration finished |

## Operation

After rst_n rises the logic holds init and short and leaves the trim code at 32 for 2048 clocks. With init closed the OTA follows vref, so the preamplifier output carries only its own offset. The logic then counts both pulse streams over windows of 1, 1, 1, 1.5 and 3 ms and steps the code by 16, 8, 4, 2 and 1: a positive count difference (pulse_p faster) lowers the code, a negative one raises it and zero keeps it. Then init opens, and the logic waits 4e6 clocks (1 s) for the output to settle in use, because in use it sits a share of the OTA's offset away from its init-closed level. With short still asserted it counts the chosen code over 100 ms, then the neighbour on the side that this count points to, and while a neighbour's count keeps the sign and shrinks it steps on, up to two more codes; the code with the smallest count difference is kept. Each 100 ms window holds five periods of 50 Hz and six of 60 Hz. One clock after the code is final short opens, 64 clocks later done rises, and the logic stops its own clock. The whole calibration takes 1.21 s (model, production build). To calibrate again, pull rst_n low and release it.

While short is asserted, a series switch disconnects the electrode from C_A's bottom plates and a second switch holds those plates at vref, so nothing of the electrode's voltage reaches the decisions taken with init open. A window opens on a pulse_p edge, or after one window length without one, and closes on the first pulse_p edge after its length, or 16 clocks later without one, so a converter path that stops cannot hang the sequence.

The benches that calibrate the model (offset, logic) run a build whose wait after init opens is 4096 clocks instead of 4e6. When init opens, the model moves its output as far as the production wait would, so the final windows see the output where the production sequence leaves it; the windows keep their 100 ms, so the noise they average keeps its spectrum. One logic-bench case runs the production build to its end.

A positive input lowers the preamplifier output, which raises the current sunk from path a, so pulse_p speeds up. The DAC adds (2c − 63) unit currents to the difference of the two sink currents, so code 63 cancels the most positive offset at the transconductor input.

## Performance

The table is spec/table.md of the CI run of 2026-12-21 at commit c6d86a6 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, 23.0 minutes of wall time and 128.6 minutes of CPU; the run at a3c436c gave the same table), copied unchanged. The preamplifier is simulated from its extracted layout, and signoff words every row "on the schematic" while any other cell is a schematic; the residual, calibration time, nonlinearity and model rows come from the model, and the logic, reset, routing and slack rows from the RTL and the OpenROAD flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamplifier gain at 10 Hz (extracted) | at least 39, at most 41 | 39.943 | dB | ff_hot | 39.943 | 39.973 | met on the schematic |
| Preamplifier high-pass corner (extracted) | at least 0.2, at most 1 | 0.35809 | Hz | ss_cold | 0.35809 | 0.77375 | met on the schematic |
| Input-referred noise, 1 to 200 Hz, estimated from .noise (extracted) | at most 8 | 2.6029 | uVrms | ss_cold | 2.566 | 2.6029 | met on the schematic |
| Input-referred supply rejection at 50 Hz | at least 60 | 79.099 | dB | ss_cold | 79.099 | 81.747 | met on the schematic |
| Trim range above zero, referred to the transconductor input | at least 20 | 26.802 | mV | ss_cold | 26.802 | 28.303 | met on the schematic |
| Trim range below zero, referred to the transconductor input | at least 20 | 26.801 | mV | ss_cold | 26.801 | 28.303 | met on the schematic |
| Residual offset after calibration, referred to the transconductor input (model, transistor mismatch) | at most 1 | 1.9438 | mV | ss_cold sample 19 | 0.014153 | 1.9438 | missed on the schematic |
| Supply power | at most 30 | 17.417 | uW | tt | 17.417 | 17.417 | met on the schematic |
| Offset before trim, referred to the transconductor input (transistor mismatch) | no limit | 3.3099 | mV | tt sample 1 | -13.803 | 15.331 | measured on the schematic (stretch) |
| Calibration time (model) | at most 10 | 1208 | ms | ss_cold | 1208 | 1208 | missed on the schematic (stretch) |
| Conversion nonlinearity over the 4 mV input range, share of full scale (model) | at most 0.25 | 0.053504 | % | ff_hot | 0.030044 | 0.053504 | met on the schematic (stretch) |
| Preamplifier output swing about its quiescent level | at least 0.4 | 0.48152 | V | ff_hot | 0.48152 | 0.48581 | met on the schematic |
| Preamplifier loop phase margin, amplifying | at least 60 | 95.24 | deg | ff_hot | 95.24 | 97.453 | met on the schematic |
| Preamplifier loop phase margin, initialisation switch closed | at least 45 | 83.944 | deg | ss_cold | 83.944 | 99.136 | met on the schematic |
| Settling of bias and preamplifier after the supply ramp | at most 500 | 455.85 | us | ff_hot | 262.55 | 455.85 | met on the schematic |
| Conversion gain, count-difference rate per input microvolt, typical | at least 90, at most 150 | 92.571 | Hz/uV | tt | 92.571 | 92.571 | met on the schematic |
| Conversion gain, count-difference rate per input microvolt | at least 60, at most 200 | 73.899 | Hz/uV | ss_cold | 73.899 | 113.75 | met on the schematic |
| Model against transistors, count-difference rate over the input range, share of full scale | at most 3 | 0.97607 | % | ff_hot | 0.39026 | 0.97607 | met on the schematic |
| Self-checking bench of the calibration logic around the model: failed cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench of the calibration logic: cases run | at least 8 | 1168 |  | tt | 1168 | 1168 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast Liberty corners, 5% derate | at least 0 | 122.06 | ns | tt | 122.06 | 122.06 | met |
| Worst hold slack at the slow and fast Liberty corners, 5% derate | at least 0 | 0.2114 | ns | tt | 0.2114 | 0.2114 | met |
| Pseudo-resistor current reaching x over out - x of -0.4 to +0.4 V, as a multiple of iptat/262144 | at most 20 | 4.5406 |  | ff_hot | 3.0809 | 4.5406 | met on the schematic |
| Output 10 ms after a 4 mV input step, worst polarity, against a linear decay at iptat/262144 into C_B, as a share of the output step | at most 10 | 0.64181 | % | ss_cold | 0.24622 | 0.64181 | met on the schematic |
| Output 10 ms after init opens against just before, with short released 16 us after init | at least -0.2, at most 0.2 | -0.1618 | mV | ff_hot | -0.1618 | -0.0192 | met on the schematic |
| Largest forward bias of a diffusion in x's well over the element's +/-0.4 V sweep (about U_t or less) | at most 35 | 25.001 | mV | ff_hot | 22.786 | 25.001 | met on the schematic |
| Largest output excursion about vref after release, the electrode at +4 mV through calibration and at -4 mV 30 us after short opens | at most 0.45 | 0.39953 | V | ff_hot | 0.39309 | 0.39953 | met on the schematic |
| Preamplifier output against vref with init closed, just before init opens in the start-up bench; a start-up with the element off holds out hundreds of mV away | at least -5, at most 5 | -0.9004 | mV | ss_cold | -0.9004 | -0.0869 | met on the schematic |
| Trim range straddles zero: codes 0 and 63 null at opposite input polarities | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Trim bench bias nodes inside the rails (no false operating point of the poly resistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Transconductance within 1% of its value at zero over +/-0.4 V at the swept input, outputs at vdd and vdd - 0.32 V | at most 1 | 0.8818 | % | ff_hot | 0.35601 | 0.8818 | met on the schematic |
| Smallest V_DS of any transconductor device over +/-0.4 V, in U_t at the corner's temperature | at least 4 | 4.0085 |  | ss_cold | 4.0085 | 4.1839 | met on the schematic |
| Transconductor bench bias nodes inside the rails (no false operating point of the poly resistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Smallest voltage across the tail stack (tail and tail cascode) over +/-0.4 V, at the bottom of the range, in U_t at the corner's temperature. In weak inversion the stack's output conductance is (I/U_t) exp(-V/U_t), as for one device across the stack's voltage V, so 0.3% of Gm needs V >= U_t ln(I/(0.003 Gm U_t)), 9.3 U_t at ss_cold. The kit's models of the drawn stack need 9.4, 10.3 and 8.4 U_t at tt, ss_cold and ff_hot, and the floor takes the largest. | at least 10.3 | 8.3149 |  | ss_cold | 8.3149 | 15.512 | missed on the schematic |
| Smallest input pair V_DS over +/-0.4 V (at the top of the range), in U_t at the corner's temperature | at least 6 | 6.7429 |  | ff_hot | 6.7429 | 7.9629 | met on the schematic |
| Smallest output cascode V_DS over +/-0.4 V, outputs down to vdd - 0.32 V, in U_t at the corner's temperature | at least 4 | 6.6794 |  | ff_hot | 6.6794 | 7.295 | met on the schematic |
| Converter path firing rate at 0.5 uA sink | at least 0.8, at most 1.1 | 0.85055 | MHz | ss_cold | 0.85055 | 0.93815 | met on the schematic |
| Converter path supply current with its bias leg, at 0.5 uA sink, averaged over whole periods | at most 1.25 | 1.1948 | uA | tt | 1.1948 | 1.1948 | met on the schematic |
| Lowest integrator level during a cycle at 0.74 uA sink, comparator overshoot included | at least 1.35 | 1.3848 | V | ss_cold | 1.3848 | 1.6427 | met on the schematic |
| Converter bench thresholds and bias inside their ranges (no false operating point of the poly resistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Calibration logic in ngspice with pulse_p faster than pulse_n: kept trim code | at least 0, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Calibration logic in ngspice, short build: time from reset release to done | at least 150, at most 220 | 183.86 | us | tt | 183.86 | 183.86 | met on the schematic |
| Trim code kept by the logic in the channel bench, with the transconductor's reference held 0.3 V low during calibration | at least 63, at most 63 | 63 |  | tt | 63 | 63 | met on the schematic |
| Preamplifier output excursion about vref in the channel bench after done, electrode at 0, +4 and -4 mV | at most 0.45 | 0.37074 | V | ff_hot | 0.34585 | 0.37074 | met on the schematic |
| Short-build calibration finished before the channel bench stops the clock and removes the injected offset | at most 78 | 67.352 | us | ss_cold | 63.852 | 67.352 | met on the schematic |
| Channel core in calibration: rate difference (pulse_p minus pulse_n) at trim code 48 less that at code 15 | at least 15, at most 60 | 24.593 | kHz | ss_cold | 24.593 | 40.453 | met on the schematic |
| Widest code-to-code step of the trim DAC under mismatch, outputs held at vdd - 0.125 V, referred to the transconductor input; the residual after calibration is half the widest step plus the counting error, so 1.2 mV leaves the 1 mV residual its margin | at most 1.2 | 1.0753 | mV | tt sample 17 | 0.81943 | 1.0753 | met on the schematic |
| Narrowest code-to-code step of the trim DAC under mismatch, referred to the transconductor input; a negative step is a non-monotonic code, where the search can settle on the wrong side | at least 0 | 0.51003 | mV | ss_cold sample 10 | 0.51003 | 0.94156 | met on the schematic |
| Preamplifier output in use (init and short open) less that with init closed, from two operating points under mismatch; calibration trims the second, so they must agree as closely as the release step of init_step | at least -0.2, at most 0.2 | 0.73853 | mV | ff_hot sample 9 | -0.73482 | 0.73853 | missed on the schematic |
| Two-path phase pull at code 31 in calibration: half the spread of the rate difference over six starting phases of path b, as a share of one code step | at most 10 | 299.35 | % | ss_cold | 140.19 | 299.35 | missed on the schematic |
| Phase pull that the offset bench's model takes at this corner (benches/phase_pull.inc) less the lock half-width measured here; the model's residual is not optimistic while it is not negative | at least 0 | 0.073884 | kHz | tt | 0.073884 | 0.085158 | met on the schematic |
| Preamplifier output at 10 Hz with init open and short asserted, the electrode carrying a 4 mV, 10 Hz sine | at most 0.1 | 0.00059338 | mV | ss_cold | 2.02e-05 | 0.00059338 | met on the schematic |

The nonlinearity row is judged on the model. The model's preamplifier is a linear gain at its 10 Hz value, so the nonlinearity figure leaves out the preamplifier's own compression as its output swings below vref. On transistors the whole channel misses the stretch row's 0.25% at tt and ss_cold; no bench of the project measures the channel's nonlinearity on transistors.

The drawn preamplifier core has its own configuration, signoff/lade_preamp.toml. Its rows run the core alone, fed from bench currents and loaded by a capacitor in place of the transconductor, on the netlist extracted from the layout (same CI run, unchanged from the run before):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 Hz of the extracted preamplifier core | at least 39, at most 41 | 39.951 | dB | ss_cold | 39.951 | 40.022 | met |
| High-pass corner of the extracted preamplifier core | at least 0.2, at most 1 | 0.35812 | Hz | ss_cold | 0.35812 | 0.78124 | met |
| Input-referred noise of the extracted core, 1 to 200 Hz, estimated from .noise | at most 8 | 2.5307 | uVrms | ss_cold | 2.483 | 2.5307 | met |

![Preamplifier gain at tt](plots/preamp_ac.png)

The plot is drawn by scripts/plot_datasheet.py (`make plots`) from the data that the preamp_ac bench wrote at tt in the CI run named above. It shows the closed-loop response from in to out, 39.97 dB in band with the high-pass corner at 0.54 Hz.

## Conversion gain

The conversion gain is measured by the channel bench with every block as transistors (the preamplifier extracted from its layout, the other blocks as schematics) and the calibration logic running in Icarus. The logic runs a short build (2 us settle, 7 us windows, 4 us for the wait in use and between short and done), and during calibration the bench holds the transconductor's reference 0.3 V below vref, far outside the trim range, so the search must walk the code 32, 48, 56, 60, 62, 63. The offset is removed once done has risen. The electrode then rests at 0 mV for 11 us, steps to +4 mV for 30 us and to -4 mV for 30 us, and each path's rate comes from its whole pulse periods in the last 8 us of each level. The gain is the rate difference at +4 mV less that at -4 mV, divided by 8 mV.

| Corner | Gain (Hz/uV) | Rate difference at +4 mV (kHz) | at -4 mV (kHz) | at 0 mV (kHz) | Code kept | done (us) |
|---|---|---|---|---|---|---|
| tt | 92.6 | 412.1 | -328.5 | 18.0 | 63 | 65.4 |
| ss_cold | 73.9 | 320.0 | -271.1 | 14.8 | 63 | 67.4 |
| ff_hot | 113.8 | 496.4 | -413.6 | 4.5 | 63 | 63.9 |

These figures come from the CI run named above. The rate difference is asymmetric about zero because code 63 leaves an offset at the transconductor input. The preamplifier's closed loop settles with a time constant of about 10 us (9.9 to 11.1 us by an exponential fit to the bench's own output), so each 30 us level is about three time constants, the rates of its last 8 us fall 8 to 10% of the step short of settled, and the gain reads 12 to 14% low. Settled, it is about 106, 86 and 129 Hz/uV at tt, ss_cold and ff_hot. The converter's dead time (128 to 140 ns) lowers the gain by about 6% against the plan's first figure, and the transconductor's Gm of 0.75 uS at tt (degeneration of 2.54 MOhm) was chosen to keep the typical gain near 95 Hz/uV.

![Calibration in the channel bench at tt](plots/channel_calibration.png)

The plot is drawn by the same script from the trajectory that the channel bench wrote at tt in that run. The upper panel shows the trim code with init, short and done, the lower one the preamplifier output through the 0 mV, +4 mV and -4 mV levels.

## Offset before trim

The offset bench runs the blocks under mismatch, 20 samples at each corner, and refers every part to the transconductor input: the OTA with init closed, the transconductor's pair and tails, the two converter paths' rate difference at equal sink currents (dead time included) and the DAC at code 32. The trim range is at least 26.8 mV each way at every corner (trim_up and trim_down above). The figures below are the samples of the CI run named above, with the preamplifier extracted from its layout and the other blocks as schematics; a positive offset acts like the preamplifier output above vref.

### tt (20 samples)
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

### ss_cold (20 samples)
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

### ff_hot (20 samples)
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

The converter paths carry most of the spread, because each comparator's threshold varies by about 1.4 mV (sigma) against the 0.25 V swing. Three sigma of the untrimmed offset is 22, 27 and 19 mV at tt, ss_cold and ff_hot, inside the trim range except at ss_cold, where it reaches it. init_diff is the output in use less the output during calibration. At tt and ss_cold it stays within 0.05 mV, and at ff_hot it reaches 0.74 mV, because the ends of x's strips in the vref well conduct a share of the element's few pS at 70 C, so calibration with init closed does not fully trim the offset in use there. The calibration takes its final decisions in use, so the init difference no longer passes into the trim. The residual after calibration, judged in use over the same kind of samples in the CI run named above, is at most 0.578 mV at tt and 1.101 mV at ff_hot, and reaches 1.944 mV at ss_cold, where the two converter paths' phase pull of about three code steps hides the codes near the zero (residual record).

## Overload recovery

An electrode step far beyond 4 mV drives the OTA to a rail and knocks x away from vref, and x returns only at the element's femtoamp current. `make overload` puts a 20 mV, 100 ms pulse of each sign on the electrode after calibration at each corner (2026-12-21, commit 9e0aa79, preamplifier extracted). After a positive pulse the output is back within ±0.4 V of vref in under 8 us and within 1 mV after 0.9 to 1.7 s. After a negative pulse it starts 0.66 to 0.77 V below its rest level, stays outside ±0.4 V for 2.2 s at ff_hot, 3.5 s at tt and 5.3 s at ss_cold, and is within 1 mV after 4.3 s at ff_hot and 6.8 s at tt; at ss_cold it is still 4.5 mV away after 10 s. The channel has no overload mode, so a host should treat samples during such a recovery as invalid.

## Corner crossings

`make crossings` runs each block's shortest bench at corners that CI does not run: ss at 0 C and 1.65 V with low passives, ff at 70 C and 1.65 V with low and with high passives, and ff at 70 C and 1.95 V with high passives, plus the trim bench with every res_xhigh_po at 0.90 of its resistance at ff_hot. In the run of 2026-12-21 at commit 9e0aa79 (preamplifier extracted, other blocks as schematics) the preamplifier meets its rows at every crossing (high-pass corner 0.615 Hz at ff with high passives and 1.95 V). The transconductor's Gm flatness reads 1.08% and its output cascode 1.7 U_t at ff, 70 C and 1.65 V, and the converter's rate 0.766 MHz at ff with high passives and 1.95 V (limit 0.8). The trim range and the bias meet their rows at every crossing.

## Layout

![Preamplifier core layout](plots/lade_preamp_layout.png)

The preamplifier core (OTA, pseudo-resistor with its replicas and level shifts, init and short switches, and an 11 by 11 array of 1 pF MIM units with C_B at the centre) is drawn by layout/lade_preamp.py and measures 1001 um by 338 um. It passes Magic's full rules and the kit's KLayout deck, and LVS matches its schematic. The kit forbids bent gates (poly.11), so each device of the pseudo-resistor is two straight fingers with its charge dummy between them. x is a contacted strip between the first finger and the dummy and touches trench only at its two ends. On the x side the outer strips (mid) face off gates on vdd with vref strips beyond them, so that mid does not leak to vref along trench. The plot is drawn by layout/plot_layout.py from the GDS.

## What the simulations do not contain

- The kit models no gate-edge junction current. x's strips (5.77 um² contacted, 4.81 um² joined through the dummy) are bounded by gate edges except at their ends, where 1.1 um of trench sidewall in all is given to the models as perimeter beyond W. They border about 77 um of gate edge, whose current at 70 C is not simulated, so the figures of the high-pass corner and the init difference at 70 C rest on the trench and area parts alone.
- Each transconductor input device sits in its own p-well tied to its gate, inside a deep n-well tied to its drain. The p-well to deep n-well junction is in the cell with the kit's parameters, but the vertical npn of source, p-well and deep n-well is not in the FET model, and its gain is not simulated.
- ngspice drops the temperature coefficient of res_xhigh_po. The DAC's unit current follows a replica of the degeneration resistor, and a run with both at 0.90 of their resistance at ff_hot (the crossing runs) lost 2.4% of the trim range. The same model gives that resistor almost no thermal noise in .noise; referred to the electrode the missing noise of the degeneration is about 0.03 µVrms over 1 to 200 Hz, estimated by hand.
- The calibration logic runs as RTL inside ngspice. Its own supply current is not in the power figure; after done it gates its clock, so only leakage remains.
- The channel benches run without mismatch. Mismatch enters through the offset bench, which runs the blocks one part at a time, each with its own draw of the bias tree.
- ngspice devices are silent in transient, so the channel benches contain no noise. The noise figure comes from .noise of the preamplifier with the transconductor and the DAC behind it. The converter adds quantisation noise, which the counting shapes to first order, and that is not part of the figure.
- The preamplifier's rows in the channel configuration are simulated on the netlist extracted from its layout, with Magic's capacitances and no wire resistance. The other blocks are schematics with estimated wire loads.
- The residual after calibration is a model figure. The model takes each sample's block figures and its noise spectrum from transistor runs, but its phase pull between the converter paths is an Adler term of the corner's measured half-width (the phase scan), the same for every sample, and its reset kick on the preamplifier output is not measured and stands at zero. The model's count-difference rate agrees with the transistors' back end within 1% of full scale away from zero input (row model). The model's preamplifier is its 10 Hz gain, and the model row compares the model with the back end alone, so the preamplifier's large-signal gain is not compared with the transistors.
- During the final pair the element's out-side gate is still held on by short, so the output carries about half the init difference it carries in use. The offset bench measures that state and the model holds it through the final pair; the release of the out-side gate with init is not made.
