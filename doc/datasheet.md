# LADE read-out channel datasheet

LADE amplifies an AC-coupled electrode signal of up to ±4 mV by 100, converts it to a differential current and turns that current into two pulse streams whose rate difference is the sample. A start-up calibration trims the channel's offset with a 6-bit current DAC. All figures below come from simulation of the schematics in ngspice with the sky130A models; nothing is drawn yet, so no figure is from an extracted layout, and none comes from the model, which is not built yet.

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
| pulse_p, pulse_n | output | CMOS, one short pulse per firing | about 0.87 MHz each at zero input and trim code 32 (power bench at tt, CI run of 2026-12-21) |
| done | output | CMOS | calibration finished |

## Operation

After rst_n rises the logic holds init and short and leaves the trim code at 32 for 2048 clocks. With init closed the OTA follows vref, so the preamplifier output carries only its own offset. The logic then counts both pulse streams over windows of 0.1 to 1.0 ms and steps the code by 16, 8, 4, 2 and 1: a positive count difference (pulse_p faster) lowers the code, a negative one raises it and zero keeps it. The chosen code and its neighbour on the side of the last sign are counted once more over 3 ms each and the better one is kept. Then init opens, 64 clocks later short opens, 64 clocks after that done rises and the logic stops its own clock. The order matters: with init still conducting when short opens, the electrode's voltage would be stored on C_A and the output would clip when the electrode moves by its full range.

A positive input lowers the preamplifier output, which raises the current sunk from path a, so pulse_p speeds up. The DAC adds (2c − 63) unit currents to the difference of the two sink currents, so code 63 cancels the most positive offset at the transconductor input.

## Performance

The table is spec/table.md of the CI run of 2026-12-21 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, 12.6 minutes of wall time), copied unchanged. Every figure comes from the schematics at the corners tt, ss_cold and ff_hot. Nothing is drawn yet, so the rows marked (extracted) were simulated on the schematic, and the model is not built. A row marked not measured or missed is listed with its reason in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamplifier gain at 10 Hz (extracted) | at least 39, at most 41 | 39.916 | dB | ss_cold | 39.916 | 39.945 | met on the schematic |
| Preamplifier high-pass corner (extracted) | at least 0.2, at most 1 | 0.3048 | Hz | ss_cold | 0.3048 | 0.52735 | met on the schematic |
| Input-referred noise, 1 to 200 Hz, estimated from .noise (extracted) | at most 8 | 2.5624 | uVrms | ss_cold | 2.54 | 2.5624 | met on the schematic |
| Input-referred supply rejection at 50 Hz | at least 60 | 81.148 | dB | ss_cold | 81.148 | 85.209 | met on the schematic |
| Trim range above zero, referred to the transconductor input | at least 20 | 25.795 | mV | ss_cold | 25.795 | 28.204 | met on the schematic |
| Trim range below zero, referred to the transconductor input | at least 20 | 25.789 | mV | ss_cold | 25.789 | 28.203 | met on the schematic |
| Residual offset after calibration, referred to the transconductor input (model, transistor mismatch) | at most 1 |  | mV |  |  |  | not measured |
| Supply power | at most 30 | 16.584 | uW | tt | 16.584 | 16.584 | met on the schematic |
| Offset before trim, referred to the transconductor input (transistor mismatch) | no limit |  | mV |  |  |  | not measured (stretch) |
| Calibration time (model) | at most 10 |  | ms |  |  |  | not measured (stretch) |
| Conversion nonlinearity over the 4 mV input range, share of full scale (model) | at most 0.25 |  | % |  |  |  | not measured (stretch) |
| Preamplifier output swing about its quiescent level | at least 0.4 | 0.48608 | V | tt | 0.48608 | 0.48616 | met on the schematic |
| Preamplifier loop phase margin, amplifying | at least 60 | 97.469 | deg | ff_hot | 97.469 | 99.608 | met on the schematic |
| Preamplifier loop phase margin, initialisation switch closed | at least 45 | 94.95 | deg | ss_cold | 94.95 | 98.904 | met on the schematic |
| Settling of bias and preamplifier after the supply ramp | at most 500 | 242.81 | us | ss_cold | 227.07 | 242.81 | met on the schematic |
| Conversion gain, count-difference rate per input microvolt, typical | at least 90, at most 150 | 94.854 | Hz/uV | tt | 94.854 | 94.854 | met on the schematic |
| Conversion gain, count-difference rate per input microvolt | at least 60, at most 200 | 78.856 | Hz/uV | ss_cold | 78.856 | 116.95 | met on the schematic |
| Model against transistors, count-difference rate over the input range, share of full scale | at most 3 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model: failed cases | at most 0 |  |  |  |  |  | not measured |
| Self-checking bench of the calibration logic: cases run | at least 8 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Pseudo-resistor current reaching x over out - x of -0.4 to +0.4 V, as a multiple of iptat/262144 | at most 20 | 3.2218 |  | ff_hot | 2.5142 | 3.2218 | met on the schematic |
| Output 10 ms after a 4 mV input step, worst polarity, against a linear decay at iptat/262144 into C_B, as a share of the output step | at most 10 | 0.6789 | % | ff_hot | 0.28645 | 0.6789 | met on the schematic |
| Output 10 ms after init opens against just before, with short released 16 us after init | at least -0.2, at most 0.2 | 0.0765 | mV | tt | -0.0263 | 0.0765 | met on the schematic |
| Largest forward bias of a diffusion in x's well over the element's +/-0.4 V sweep (about U_t or less) | at most 35 | 26.194 | mV | ff_hot | 22.487 | 26.194 | met on the schematic |
| Trim range straddles zero: codes 0 and 63 null at opposite input polarities | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Trim bench bias nodes inside the rails (no false operating point of the poly resistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Transconductance within 1% of its value at zero over +/-0.4 V at the swept input, outputs at vdd and vdd - 0.5 V | at most 1 | 16.621 | % | ss_cold | 1.1919 | 16.621 | missed on the schematic |
| Smallest V_DS of any transconductor device over +/-0.4 V, in U_t at the corner's temperature | at least 4 | 4.332 |  | ff_hot | 4.332 | 5.0987 | met on the schematic |
| Transconductor bench bias nodes inside the rails (no false operating point of the poly resistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Converter path firing rate at 0.5 uA sink | at least 0.8, at most 1.1 | 0.86225 | MHz | ss_cold | 0.86225 | 0.93777 | met on the schematic |
| Converter path supply current with its bias leg, at 0.5 uA sink, averaged over whole periods | at most 1.25 | 0.89852 | uA | tt | 0.89852 | 0.89852 | met on the schematic |
| Calibration logic in ngspice with pulse_p faster than pulse_n: kept trim code | at least 0, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Calibration logic in ngspice, short build: time from reset release to done | at least 150, at most 220 | 184.36 | us | tt | 184.36 | 184.36 | met on the schematic |
| Two-path rate difference near zero input: worst deviation of codes 31 to 33 from the line through codes 27 and 37, share of one code step | at most 10 | 50.563 | % | tt | 50.563 | 50.563 | missed on the schematic |
| Trim code kept by the logic in the channel bench, with the transconductor's reference held 0.3 V low during calibration | at least 63, at most 63 | 63 |  | tt | 63 | 63 | met on the schematic |
| Preamplifier output excursion about vref in the channel bench after done, electrode at 0, +4 and -4 mV | at most 0.45 | 0.3914 | V | ff_hot | 0.376 | 0.3914 | met on the schematic |
| Short-build calibration finished before the channel bench stops the clock and removes the injected offset | at most 78 | 75.853 | us | ss_cold | 73.102 | 75.853 | met on the schematic |

![Preamplifier gain at tt](plots/preamp_ac.png)

The plot is drawn by scripts/plot_datasheet.py (`make plots`) from the data that the preamp_ac bench wrote at tt in the CI run named above. It shows the closed-loop response from in to out, 39.95 dB in band with the high-pass corner at 0.41 Hz.

## Conversion gain

The conversion gain is measured by the channel bench with every block as transistors and the calibration logic running in Icarus. The logic runs a short build (8 us settle, 5 us windows, 8 us between the release of init, of short and done), and during calibration the bench holds the transconductor's reference 0.3 V below vref, far outside the trim range, so the search must walk the code 32, 48, 56, 60, 62, 63. The offset is removed once done has risen. The electrode then rests at 0 mV for 11 us, steps to +4 mV for 30 us and to -4 mV for 30 us, and each path's rate comes from its whole pulse periods in the last 8 us of each level. The gain is the rate difference at +4 mV less that at -4 mV, divided by 8 mV.

| Corner | Gain (Hz/uV) | Rate difference at +4 mV (kHz) | at -4 mV (kHz) | Code kept |
|---|---|---|---|---|
| tt | 94.9 | 404.8 | -354.1 | 63 |
| ss_cold | 78.9 | 328.3 | -302.5 | 63 |
| ff_hot | 117.0 | 508.4 | -427.2 | 63 |

These figures come from the CI run named above. The difference between the two levels is asymmetric about zero because code 63 leaves an offset of about -25 mV at the transconductor input. At the end of each level the preamplifier output was still settling, 1 to 11% short of the step that preamp_swing reads after 200 us (about 5% at tt), so the figures read low by about that much. The cause of the slow part is not found yet.

![Calibration in the channel bench at tt](plots/channel_calibration.png)

The plot is drawn by the same script from the trajectory that the channel bench wrote at tt in that run. The upper panel shows the trim code with init, short and done, the lower one the preamplifier output through the 0 mV, +4 mV and -4 mV levels.

## What the simulations do not contain

- The gate-edge leakage of x's diffusion is not modelled by the kit. The schematic gives that diffusion the area and perimeter of an enclosed gate, and the datasheet figures of the high-pass corner at 70 C rest on that.
- The transconductor's input devices sit in their own p-wells on deep n-well, tied to their sources. The deep n-well junctions are not in the schematic.
- ngspice drops the temperature coefficient of res_xhigh_po, and its model gives that resistor almost no thermal noise in .noise (1.9 nV/√Hz at 1 Hz for 2.8 MΩ). Referred to the electrode through the preamplifier's gain of 100, the missing noise of the degeneration is about 0.03 µVrms over 1 to 200 Hz, estimated by hand.
- The calibration logic runs as RTL inside ngspice. Its own supply current is not in the power figure; after done it gates its clock, so only leakage remains.
- Mismatch has not been simulated in the channel: the offset bench over 20 seeds is not built yet. The preamplifier's offset over 20 seeds at tt was 0.48 mV (σ) in a separate deck with ideal bias.
- ngspice devices are silent in transient, so the channel benches contain no noise. The noise figure comes from .noise of the preamplifier.
