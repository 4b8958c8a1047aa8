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

The tables below come from spec/table.md of the CI run of 2026-12-21 at commit c6d86a6 (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, 23.0 minutes of wall time and 128.6 minutes of CPU; the run at a3c436c gave the same table). The channel's configuration ended SIGNOFF OPEN with every failing item in signoff/pending, and the drawn core's ended SIGNOFF PASS. The preamplifier is simulated from the netlist extracted from its layout and the other blocks from their schematics; signoff words every row "on the schematic" while any cell is a schematic, so the Source column says what each figure comes from.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Preamplifier gain at 10 Hz | 39 to 41 dB | 39.943 dB | ff_hot | extracted preamplifier | met |
| High-pass corner | 0.2 to 1 Hz | 0.358 Hz (up to 0.774) | ss_cold | extracted preamplifier | met |
| Input-referred noise, 1 to 200 Hz | at most 8 uVrms | 2.603 uVrms | ss_cold | extracted preamplifier, .noise | met |
| Supply rejection at 50 Hz | at least 60 dB | 79.1 dB | ss_cold | extracted preamplifier | met |
| Trim range above and below zero | at least 20 mV | 26.80 mV | ss_cold | schematic | met |
| Residual offset after calibration | at most 1 mV | 1.944 mV, 9 of 60 samples outside | ss_cold sample 19 | model, with transistor mismatch | missed, listed |
| Supply power | at most 30 uW | 17.42 uW | tt | extracted preamplifier and schematics | met |
| Offset before trim (stretch) | none | -13.8 to 15.3 mV | 60 samples | schematic | reported |
| Calibration time (stretch) | at most 10 ms | 1208 ms | every corner | model, production build | missed, listed |
| Conversion nonlinearity over +/-4 mV (stretch) | at most 0.25% | 0.054% | ff_hot | model | met |
| Conversion gain, typical | 90 to 150 Hz/uV | 92.57 Hz/uV | tt | channel bench, all transistors | met |
| Conversion gain | 60 to 200 Hz/uV | 73.90 Hz/uV (up to 113.8) | ss_cold | channel bench, all transistors | met |
| Model against transistors | at most 3% | 0.976% | ff_hot | model and back-end transistors | met |
| Logic bench failures, cases | 0, at least 8 | 0 of 1168 | | RTL around the model | met |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | met |
| Routing violations | 0 | 0 | | OpenROAD flow, sky130hd | met |
| Setup and hold slack, 5% derate | at least 0 ns | 122.06 ns, 0.211 ns | ss_n40C_1v60, ff_n40C_1v95 | OpenROAD flow and OpenSTA | met |

The conversion gain reads 12 to 14% low: each electrode level of the channel bench lasts about three of the preamplifier's closed-loop time constants (about 10 us by a fit to the bench's own output), and the settled gains are about 106, 86 and 129 Hz/uV. The residual misses at ss_cold because the two converter paths pull each other's phase by about three code steps there (row phase_lock, 140 to 299% of a step against 10%), so codes near the zero all count a difference of zero; without that pull the same samples meet the row. The calibration time is what the final pair in use costs: a 1 s wait after init opens and two 100 ms windows. The nonlinearity figure is the model's, whose preamplifier is a linear gain at its 10 Hz value, so it leaves out the preamplifier's own compression as its output swings below vref. On transistors the whole channel misses the stretch row's 0.25% at tt and ss_cold; no bench of the project measures the channel's nonlinearity on transistors.

Other rows that miss, all listed in signoff/pending: phase_lock (above), init_diff (0.739 mV against 0.2 at ff_hot, ff_hot sample 9) and gm_tail_floor (8.31 U_t against 10.3 at ss_cold). Every other row of the configuration is met; the drawn core's own configuration gave a gain of 39.951 to 40.022 dB, a high-pass corner of 0.358 to 0.781 Hz and 2.531 uVrms of noise at most on its extracted netlist.

## Use

```
make test       # what CI runs: signoff run on both configurations, and the tests of the measurement scripts
make channel    # the channel bench at tt: the code after every window, the kept code and the conversion gain
make layout     # build/gds/lade_preamp.gds from layout/lade_preamp.py (KLayout's Python)
make crossings  # outside CI: each block's shortest bench at the corner crossings, recorded in doc/crossings.md
make overload   # outside CI: recovery from a 20 mV, 100 ms electrode pulse, recorded in doc/overload.md
make pathdrift  # outside CI: the two paths' drift at codes 27 to 37, recorded in doc/pathdrift.md
make deadband   # outside CI: the model's dead band near zero input, recorded in doc/deadband.md
make residual   # outside CI: the residual's attempts on the offset samples of the last make test, recorded in doc/residual.md
make plots      # the datasheet's plots from the last make test (needs matplotlib)
```

The channel bench holds every block as transistors with the logic running in Icarus through d_cosim. During calibration it holds the transconductor's reference 0.3 V low, so the logic must walk the code up to 63. It takes about 12 minutes of CPU per corner.

The model, offset and logic benches run the model and the RTL in Verilator (builds in build/model/, made by `make build`). The offset bench and the logic bench run a build whose wait after init opens is 4096 clocks instead of 4e6, against a model that, when init opens, moves its output as far as the production wait would; the final windows keep their 100 ms. One logic case runs the production build.

`bash .ci/run` installs what the project needs, runs `make test` and prints the CPU minutes of the whole run.

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `FLOW_HOME`, Magic and Netgen (which signoff runs for DRC, extraction and LVS), KLayout's Python module, Python 3 with NumPy, and the sky130A PDK under `PDK_ROOT`. The flow's own `make lvs` fails as installed and is not used. `signoff run signoff/lade.toml` runs every bench at the three corners of the specification and holds each figure to its row. `signoff run signoff/lade_preamp.toml` checks the drawn preamplifier core (DRC, LVS, extraction) and runs its gain, high-pass corner and noise on the extracted cell. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the run ends `SIGNOFF OPEN`, and those items are what is not met or not built yet.

Further reading: doc/datasheet.md (figures by corner), doc/model.md (the channel model and its parameter file), doc/residual.md (the residual's attempts), doc/plan_changes.md (where the circuits depart from the original plan), doc/design_review.rst (faults found in the plan and what covers them), doc/failures/ (design failures met and their fixes).
