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
| lade_preamp | circuits/lade_preamp.spice, layout/lade_preamp.py | C_A = 100 pF, C_B = 1 pF, PMOS-input folded-cascode OTA, bounded pseudo-resistor biased from iptat through a replica, init and short switches; drawn, and simulated from its extracted netlist |
| lade_gm | circuits/lade_gm.spice | nfet_01v8_lvt pair with each well on its gate, in weak inversion, with res_xhigh_po degeneration, cascoded tails and sinking outputs cascoded from the inputs |
| lade_dac | circuits/lade_dac.spice | 6-bit binary-weighted sinking units, one instance per unit |
| lade_ifc | circuits/lade_ifc.spice | 2 pF integrator from vdd over a 0.25 V swing, NMOS-input comparator, one-shot reset |
| lade_cal | rtl/lade_cal.sv | start-up calibration: three-way search with init closed, then init opens and the chosen code and its neighbour are compared in use, then short opens and done rises |
| lade_model | model/lade_model.sv | real-number model of the channel for the model, offset and logic benches, with lade_cal inside |
| lade_chan | circuits/lade_chan.spice | connects the blocks and the logic with estimated wire loads (lade_chan_back is the part behind the preamplifier); included by the benches |

## Results

The tables are spec/table.md of the CI run of 2026-12-21 at commit 9e0aa79 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, 28.9 minutes of wall time), copied unchanged. That run failed only on a planted fault whose judging row was changed afterwards; the circuits are those of the final commit. The preamplifier is simulated from the netlist extracted from its layout, and the other blocks from their schematics (signoff words every row "on the schematic" while any cell is a schematic). The drawn core's own configuration follows. The model is not built. A row marked not measured or missed is listed with its reason in signoff/pending.

The conversion gain comes from the channel bench, which holds every block as transistors with the logic acting. After calibration the electrode is held at 0 mV, +4 mV and -4 mV, and the gain is the change of the rate difference between +4 mV and -4 mV over 8 mV. Each level lasts about four of the preamplifier's closed-loop time constants, so these figures read 1 to 4% low (listed in signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamplifier gain at 10 Hz (extracted) | at least 39, at most 41 | 39.943 | dB | ff_hot | 39.943 | 39.973 | met on the schematic |
| Preamplifier high-pass corner (extracted) | at least 0.2, at most 1 | 0.35809 | Hz | ss_cold | 0.35809 | 0.77375 | met on the schematic |
| Input-referred noise, 1 to 200 Hz, estimated from .noise (extracted) | at most 8 | 2.6029 | uVrms | ss_cold | 2.566 | 2.6029 | met on the schematic |
| Input-referred supply rejection at 50 Hz | at least 60 | 79.099 | dB | ss_cold | 79.099 | 81.747 | met on the schematic |
| Trim range above zero, referred to the transconductor input | at least 20 | 26.802 | mV | ss_cold | 26.802 | 28.303 | met on the schematic |
| Trim range below zero, referred to the transconductor input | at least 20 | 26.801 | mV | ss_cold | 26.801 | 28.303 | met on the schematic |
| Residual offset after calibration, referred to the transconductor input (model, transistor mismatch) | at most 1 |  | mV |  |  |  | not measured |
| Supply power | at most 30 | 17.422 | uW | tt | 17.422 | 17.422 | met on the schematic |
| Offset before trim, referred to the transconductor input (transistor mismatch) | no limit | 3.0844 | mV | tt sample 1 | -14.501 | 15.341 | measured on the schematic (stretch) |
| Calibration time (model) | at most 10 |  | ms |  |  |  | not measured (stretch) |
| Conversion nonlinearity over the 4 mV input range, share of full scale (model) | at most 0.25 |  | % |  |  |  | not measured (stretch) |
| Preamplifier output swing about its quiescent level | at least 0.4 | 0.48152 | V | ff_hot | 0.48152 | 0.48581 | met on the schematic |
| Preamplifier loop phase margin, amplifying | at least 60 | 95.24 | deg | ff_hot | 95.24 | 97.453 | met on the schematic |
| Preamplifier loop phase margin, initialisation switch closed | at least 45 | 83.944 | deg | ss_cold | 83.944 | 99.136 | met on the schematic |
| Settling of bias and preamplifier after the supply ramp | at most 500 | 455.85 | us | ff_hot | 262.55 | 455.85 | met on the schematic |
| Conversion gain, count-difference rate per input microvolt, typical | at least 90, at most 150 | 92.118 | Hz/uV | tt | 92.118 | 92.118 | met on the schematic |
| Conversion gain, count-difference rate per input microvolt | at least 60, at most 200 | 74.091 | Hz/uV | ss_cold | 74.091 | 113.46 | met on the schematic |
| Model against transistors, count-difference rate over the input range, share of full scale | at most 3 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model: failed cases | at most 0 |  |  |  |  |  | not measured |
| Self-checking bench of the calibration logic: cases run | at least 8 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations in the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast Liberty corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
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
| Calibration logic in ngspice, short build: time from reset release to done | at least 150, at most 220 | 184.61 | us | tt | 184.61 | 184.61 | met on the schematic |
| Two-path rate difference near zero input: worst deviation of codes 31 to 33 from the line through codes 27 and 37, share of one code step | at most 10 | 136.91 | % | tt | 136.91 | 136.91 | missed on the schematic |
| Trim code kept by the logic in the channel bench, with the transconductor's reference held 0.3 V low during calibration | at least 63, at most 63 | 63 |  | tt | 63 | 63 | met on the schematic |
| Preamplifier output excursion about vref in the channel bench after done, electrode at 0, +4 and -4 mV | at most 0.45 | 0.36704 | V | ff_hot | 0.346 | 0.36704 | met on the schematic |
| Short-build calibration finished before the channel bench stops the clock and removes the injected offset | at most 78 | 74.602 | us | ss_cold | 71.353 | 74.602 | met on the schematic |
| Channel core in calibration: rate difference (pulse_p minus pulse_n) at trim code 48 less that at code 15 | at least 15, at most 60 | 24.037 | kHz | ss_cold | 24.037 | 38.871 | met on the schematic |
| Widest code-to-code step of the trim DAC under mismatch, outputs held at vdd - 0.125 V, referred to the transconductor input; the residual after calibration is half the widest step plus the counting error, so 1.2 mV leaves the 1 mV residual its margin | at most 1.2 | 1.0753 | mV | tt sample 17 | 0.81957 | 1.0753 | met on the schematic |
| Narrowest code-to-code step of the trim DAC under mismatch, referred to the transconductor input; a negative step is a non-monotonic code, where the search can settle on the wrong side | at least 0 | 0.51003 | mV | ss_cold sample 10 | 0.51003 | 0.94152 | met on the schematic |
| Preamplifier output in use (init and short open) less that with init closed, from two operating points under mismatch; calibration trims the second, so they must agree as closely as the release step of init_step | at least -0.2, at most 0.2 | 0.73853 | mV | ff_hot sample 9 | -0.73482 | 0.73853 | missed on the schematic |

The drawn preamplifier core (signoff/lade_preamp.toml), on its extracted netlist:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 10 Hz of the extracted preamplifier core | at least 39, at most 41 | 39.951 | dB | ss_cold | 39.951 | 40.022 | met |
| High-pass corner of the extracted preamplifier core | at least 0.2, at most 1 | 0.35812 | Hz | ss_cold | 0.35812 | 0.78124 | met |
| Input-referred noise of the extracted core, 1 to 200 Hz, estimated from .noise | at most 8 | 2.5307 | uVrms | ss_cold | 2.483 | 2.5307 | met |

## Use

```
make test       # what CI runs: signoff run on both configurations, and the tests of the measurement scripts
make channel    # the channel bench at tt: the code after every window, the kept code and the conversion gain
make layout     # build/gds/lade_preamp.gds from layout/lade_preamp.py (KLayout's Python)
make crossings  # outside CI: each block's shortest bench at the corner crossings, recorded in doc/crossings.md
make overload   # outside CI: recovery from a 20 mV, 100 ms electrode pulse, recorded in doc/overload.md
make pathdrift  # outside CI: the two paths' drift at codes 27 to 37, recorded in doc/pathdrift.md
make deadband   # outside CI: the model's dead band near zero input, recorded in doc/deadband.md
```

The channel bench holds every block as transistors with the logic running in Icarus through d_cosim. During calibration it holds the transconductor's reference 0.3 V low, so the logic must walk the code up to 63. It takes about 12 minutes of CPU per corner.

The model, offset and logic benches run the model and the RTL in Verilator (builds in build/model/, made by `make build`). The offset bench and the logic bench run a build whose wait after init opens is 4096 clocks instead of 4e6, against a model whose high-pass settles faster by the same ratio; the final windows keep their 100 ms. One logic case runs the production build.

`bash .ci/run` installs what the project needs, runs `make test` and prints the CPU minutes of the whole run.

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `FLOW_HOME`, Magic and Netgen (which signoff runs for DRC, extraction and LVS), KLayout's Python module, Python 3 with NumPy, and the sky130A PDK under `PDK_ROOT`. The flow's own `make lvs` fails as installed and is not used. `signoff run signoff/lade.toml` runs every bench at the three corners of the specification and holds each figure to its row. `signoff run signoff/lade_preamp.toml` checks the drawn preamplifier core (DRC, LVS, extraction) and runs its gain, high-pass corner and noise on the extracted cell. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the run ends `SIGNOFF OPEN`, and those items are what is not met or not built yet.

Further reading: doc/datasheet.md (figures by corner), doc/plan_changes.md (where the circuits depart from the original plan), doc/design_review.rst (faults found in the plan and what covers them), doc/failures/ (design failures met and their fixes).
