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
| pulse_p, pulse_n | output | CMOS, one short pulse per firing | about 0.87 MHz each at zero input and trim code 32 (power bench, tt) |
| done | output | CMOS | calibration finished |

## Operation

After rst_n rises the logic holds init and short and leaves the trim code at 32 for 2048 clocks. With init closed the OTA follows vref, so the preamplifier output carries only its own offset. The logic then counts both pulse streams over windows of 0.1 to 1.0 ms and steps the code by 16, 8, 4, 2 and 1: a positive count difference (pulse_p faster) lowers the code, a negative one raises it and zero keeps it. The chosen code and its neighbour on the side of the last sign are counted once more over 3 ms each and the better one is kept. Then init opens, 64 clocks later short opens, 64 clocks after that done rises and the logic stops its own clock. The order matters: with init still conducting when short opens, the electrode's voltage would be stored on C_A and the output would clip when the electrode moves by its full range.

A positive input lowers the preamplifier output, which raises the current sunk from path a, so pulse_p speeds up. The DAC adds (2c − 63) unit currents to the difference of the two sink currents, so code 63 cancels the most positive offset at the transconductor input.

## Performance

RESULTS_TABLE

## What the simulations do not contain

- The gate-edge leakage of x's diffusion is not modelled by the kit. The schematic gives that diffusion the area and perimeter of an enclosed gate, and the datasheet figures of the high-pass corner at 70 C rest on that.
- The transconductor's input devices sit in their own p-wells on deep n-well, tied to their sources. The deep n-well junctions are not in the schematic.
- ngspice drops the temperature coefficient of res_xhigh_po, and its model gives that resistor almost no thermal noise in .noise (1.9 nV/√Hz at 1 Hz for 2.8 MΩ). Referred to the electrode through the preamplifier's gain of 100, the missing noise of the degeneration is about 0.03 µVrms over 1 to 200 Hz, estimated by hand.
- The calibration logic runs as RTL inside ngspice. Its own supply current is not in the power figure; after done it gates its clock, so only leakage remains.
- Mismatch has not been simulated in the channel: the offset bench over 20 seeds is not built yet. The preamplifier's offset over 20 seeds at tt was 0.48 mV (σ) in a separate deck with ideal bias.
- ngspice devices are silent in transient, so the channel benches contain no noise. The noise figure comes from .noise of the preamplifier.
