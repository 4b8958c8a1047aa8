# LADE

LADE is one ECG and EEG read-out channel for a wearable patch SoC on SKY130. An AC-coupled electrode signal of up to ±4 mV is amplified 100 times by a capacitive-feedback preamplifier whose sub-hertz high-pass comes from a subthreshold MOS pseudo-resistor. A degenerated subthreshold transconductor turns the amplified signal into a differential current, and two matched integrate-and-fire paths turn that current into two pulse streams. The SoC counts both streams, and their count difference is the sample. At start-up a small piece of SystemVerilog logic shorts the input, counts both streams and searches a 6-bit trim DAC toward zero count difference, so the channel's offset is nulled on chip. It runs from 1.8 V (1.65 to 1.95 V) over 0 to 70 C.

```
 in ──┤C_A├──┬──[OTA]──┬── amp ──[gm]══╦══ ia ──[ifc a]── pulse_p
 (10 kΩ)   x ├──┤C_B├──┤   vref ─┘     ║                      │
 vref ───────┼─[MOS R]─┤               ╠══ ib ──[ifc b]── pulse_n
             └─(init)──┘          [dac]╝                      │
 iptat ─[replica]─┘   iref ─[mirror tree]─ every block   [lade_cal] ── trim, init, short, done
```

| Block | File | What it is |
|---|---|---|
| lade_bias | circuits/lade_bias.spice | cascoded mirror tree from iref, separate converter thresholds, DAC reference from a fixed voltage over a replica of the degeneration resistor |
| lade_preamp | circuits/lade_preamp.spice | C_A = 100 pF, C_B = 1 pF, PMOS-input folded-cascode OTA, bounded pseudo-resistor biased from iptat through a replica, init and short switches |
| lade_gm | circuits/lade_gm.spice | nfet_01v8_lvt pair with each well on its gate, in weak inversion, with res_xhigh_po degeneration, cascoded tails and sinking outputs cascoded from the inputs |
| lade_dac | circuits/lade_dac.spice | 6-bit binary-weighted sinking units, one instance per unit |
| lade_ifc | circuits/lade_ifc.spice | 2 pF integrator from vdd over a 0.25 V swing, NMOS-input comparator, one-shot reset |
| lade_cal | rtl/lade_cal.sv | start-up calibration: three-way search, final comparison of two codes, release of init, then short, then done |
| lade_chan | circuits/lade_chan.spice | connects the blocks and the logic with estimated wire loads; included by the benches |

## Results

The table is spec/table.md of the CI run of 2026-12-21 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, 12.6 minutes of wall time), copied unchanged. Every figure comes from the schematics at the corners tt, ss_cold and ff_hot. Nothing is drawn yet, so the rows marked (extracted) were simulated on the schematic, and the model is not built. A row marked not measured or missed is listed with its reason in signoff/pending.

The conversion gain comes from the channel bench, which holds every block as transistors with the logic acting. After calibration the electrode is held at 0 mV, +4 mV and -4 mV, and the gain is the change of the rate difference between +4 mV and -4 mV over 8 mV. At the end of each 30 us level the preamplifier output was still settling (about 5% short of its settled step at tt, listed in signoff/pending), so these figures read low by about that much.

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

## Use

```
make test       # what CI runs: signoff run on both configurations, the logic's Icarus self-check, the offset script's tests
make channel    # the channel bench at tt: the code after every window, the kept code and the conversion gain
make layout     # build/gds/lade_preamp.gds from layout/lade_preamp.py (KLayout's Python)
make crossings  # outside CI: each block's shortest bench at the corner crossings, recorded in doc/crossings.md
make overload   # outside CI: recovery from a 20 mV, 100 ms electrode pulse, recorded in doc/overload.md
```

The channel bench holds every block as transistors with the logic running in Icarus through d_cosim. During calibration it holds the transconductor's reference 0.3 V low, so the logic must walk the code up to 63, and it takes 11 to 12 minutes of CPU per corner.

`bash .ci/run` installs what the project needs and then runs `make test`.

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, Icarus Verilog, Yosys, KLayout's Python module and the sky130A PDK under `PDK_ROOT`. `signoff run signoff/lade.toml` runs every bench at the three corners of the specification and holds each figure to its row. `signoff run signoff/lade_preamp.toml` checks the drawn preamplifier core (DRC, LVS, extraction) and runs its gain, high-pass corner and noise on the extracted cell. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the run ends `SIGNOFF OPEN`, and those items are what is not met or not built yet.

Further reading: doc/datasheet.md (figures by corner), doc/plan_changes.md (where the circuits depart from the original plan), doc/design_review.rst (faults found in the plan and what covers them), doc/failures/ (design failures met and their fixes).
