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
| lade_gm | circuits/lade_gm.spice | nfet_01v8_lvt pair in weak inversion with res_xhigh_po degeneration and cascoded sinking outputs |
| lade_dac | circuits/lade_dac.spice | 6-bit binary-weighted sinking units, one instance per unit |
| lade_ifc | circuits/lade_ifc.spice | 1 pF integrator from vdd, NMOS-input comparator, one-shot reset |
| lade_cal | rtl/lade_cal.sv | start-up calibration: three-way search, final comparison of two codes, release of init, then short, then done |
| lade_chan | circuits/lade_chan.spice | connects the blocks and the logic with estimated wire loads; included by the benches |

## Results

RESULTS_TABLE

## Use

```
make test       # what CI runs: signoff run on signoff/lade.toml, the logic self-check, the script tests
make channel    # the channel bench at tt: conversion gain and the code the logic chose
```

`bash .ci/run` installs what the project needs and then runs `make test`.

## Sign-off

The project needs the `signoff` command on the PATH, with ngspice, Icarus Verilog, Yosys and the sky130A PDK under `PDK_ROOT`. `signoff run signoff/lade.toml` runs every bench at the three corners of the specification and holds each figure to its row. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stand in `signoff/pending` the run ends `SIGNOFF OPEN`, and those items are what is not met or not built yet.

Further reading: doc/datasheet.md (figures by corner), doc/design_review.rst (faults found in the plan and what covers them), doc/failures/ (design failures met and their fixes).
