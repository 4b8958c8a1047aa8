# Changes to the channel plan

The first transistor-level cut of the channel departs from the channel plan in the points below. Each was made to fix a case found in the second reading of the plan or met in simulation. Everything not listed here is as the plan describes it.

## Pseudo-resistor joined at its drains

The two PMOS devices of the bounded element are joined at their drains (node mid), not at their sources. The x-side device has its source on x, its well on vref and its gate on a level shift that the replica references to vref. The out-side device has its source on out, its well on out and its gate on a level shift referenced to out itself, with no separate buffer (the shift draws about 2 nA from out, which the OTA supplies). The inner node then sits within about U_t of the lower end, so no diffusion in x's well is forward-biased by more than about U_t. Each gate line carries a 1 pF reservoir to its own reference. A dummy of about half size sits on x and another on mid, each with its gate driven opposite to its device's gate.

## Release order

init holds both element gates at vss. After the search the logic drops init, waits HP_WAIT clocks (4e6 at 4 MHz, 1 s) and counts the final pair in use with short still asserted. trim takes its final value one clock before short drops, and done rises 64 clocks after short. Inside the preamplifier the x-side gate follows init alone, while the out-side gate is released only once short is released too, so the charge that the x side leaves on mid drains into out, which the OTA holds.

## Converter thresholds

vth_a and vth_b are each a res_xhigh_po_0p69 divider from vdd at 5/36 of vdd, with its own 2.3 pF of decoupling to vdd, instead of a mirrored current into a resistor. They sit at vdd - 0.249 V at tt, vdd - 0.228 V at ss_cold and vdd - 0.270 V at ff_hot (ifc bench, 2026-12-21). The wider resistor halves the mismatch between the two thresholds against the 0.35 um one.

## Converter dead time and comparator offset

At the half swing the ramp into the comparator is half as steep, and the comparator sized for offset is slower. The dead time is 128 to 140 ns over the corners instead of the plan's 93 to 108 ns, which lowers the conversion gain by about 6%, and the comparator's offset is about 1.4 mV (sigma) instead of 0.5 mV, because the PMOS loads dominate it. The trim covers the larger offset. The reasons and the variants tried are in the failure notes on the converter.

## Channel pins

lade_chan has three pins beyond the plan's interface. vrgm is the transconductor's reference input, tied to vref in use. The channel bench holds it 0.3 V below vref during calibration and returns it to vref after done. vssa and vssb are the two converter paths' own supply returns. The channel bench connects them through small resistors and pathdrift through bond-wire inductance.

## Search windows

The search windows are 1, 1, 1, 1.5 and 3 ms (4000, 4000, 4000, 6000 and 12000 clocks) for the steps 16, 8, 4, 2 and 1, in place of the plan's 0.1 to 1 ms. A count of pulse_n read through the synchroniser is off by up to 1.25, not 1, and at the ss_cold count slope of 0.63 kHz a code the plan's top window held one count for 16 codes, so a zero 17.5 codes from 32 read as none and the remaining steps could not reach it. Each window now holds 1.25 counts within the step it decides at that slope. The search takes 7.5 ms, and the whole calibration about 1.2 s. The final windows are 100 ms (400000 clocks).

## Short builds of the logic

The benches run the same RTL with shorter parameters, each build named by the bench that loads it. The channel bench uses an 8-clock settle, windows of 28 clocks (7 us) and 16 clocks for the wait in use and between short and done, so done comes near 65 us. logic_smoke uses a 64-clock settle and windows of 70 clocks (17.5 us). The offset bench and most logic-bench cases run the default parameters with a wait of 4096 clocks, against a model that, when init opens, moves its output as far as the production wait would; the final windows keep their 100 ms, so the noise that they average keeps its spectrum. The logic bench's search cases also cut the settle to 64 clocks and the final windows to 3 ms, and are judged to one count of that window. One logic case runs the production build.

## Model runs in Verilator

The model and the RTL around it run in Verilator for the model, offset and logic benches, about 20 times faster than in Icarus, which would need about 26 s of CPU a calibration with 100 ms windows. Three logic-bench cases run in Icarus as well and must give the same code and done time. The reset test stays in Icarus, whose four-state values it needs.

## Back end of the channel

lade_chan_core is the preamplifier ahead of a subcircuit lade_chan_back (bias, transconductor, DAC, both paths and their wire loads), so the model bench drives the transconductor input through a source impedance without simulating the preamplifier, and a slip in the back end's wiring reaches the model bench's chain.

## Transconductor pair with its wells on its gates

The plan's lvt pair drops 0.30 V from gate to source at ss_cold, which left the tail 0.12 V at the bottom of the input range, and Gm missed 1% there by a wide margin in three designs. Each pair device (nfet_01v8_lvt, 1000/1 in 20 fingers) now sits in its own p-well tied to its gate, which lowers that drop to 0.23 V at ss_cold. Each tail (100/10) is cascoded by a 1000/1 on the tail's own gate, and the output cascodes are native devices (nfet_03v3_nvt) with their gates on that side's input, so the pair's drain follows its source. There is no cascode gate bias, and no replica of tail and pair. Each pair device's deep n-well is tied to its drain, so the p-well junction is bootstrapped and the input sees about 0.42 pF instead of 0.15 pF, which lowers the preamplifier's loop crossover from 25 to about 21 kHz. The source junction of each pair device is forward-biased by its gate-source drop (0.14 to 0.25 V) and draws up to 2.5 nA from its input at ff_hot. The degeneration is 345 um of res_xhigh_po (2.54 MOhm in ngspice at tt), so Gm is 0.75 uS at tt, which keeps the conversion gain near 95 Hz/uV with the converter's longer dead time. The DAC's replica resistor follows it.

## Pseudo-resistor drawn with straight gates

The kit's periphery rule poly.11 forbids 90-degree turns of poly on diffusion, and Magic accepts only rectangular gates, so no gate can enclose a diffusion in this kit and x's diffusion cannot be drawn as the plan asks. A gate ring also cannot be cut into four straight gates around x: two gates that meet at a corner of x are one bent transistor to Magic, and pulling them apart leaves trench on x at every corner.

Each device of the element is therefore two fingers in one diffusion with its charge dummy between them: outer strip, finger, inner strip, dummy, uncontacted strip, finger, outer strip. On the x side the inner strip is x, 0.30 um wide with its contacts, and it touches trench only at its two ends (0.6 um). The uncontacted strip (0.25 um, 0.5 um of trench at its ends) joins x through the dummy, which is on in use, and the second finger reaches x through it. x thus carries the shared diffusion of the element and the init path, plus a second strip that the dummy joins to it after release; 1.1 um of trench sidewall in all, which the schematic carries as perimeter beyond W, so the kit's models include its leakage (about 2 pS at 70 C). The out side has the same form around mid.

The x side's outer strips are mid, in the vref well. With trench along their whole length they shunted mid to vref with tens of pS at 70 C, which pulled the high-pass corner at ff_hot down to a third of its value at tt and made the output in use differ from the calibrated one by several times the OTA's offset. Each of these strips therefore faces an off gate on vdd (19.23/0.5) with an uncontacted strip beyond it, so mid also touches trench only at its ends.

Because the dummy's two terminals are different nodes, Magic's extraction gives each strip its drawn area once. (A dummy with both terminals on one node had that node's whole junction written twice.)

While init is closed only the first finger joins x to mid, since the dummy is off, so the x-side fingers are each 19.23/1, as wide as the whole device before: with 9.6 um fingers the supply ramp at ss_cold left the output 0.12 V below vref. The out-side fingers are 10.175/1, and the replicas stay 110/1 and 55/1 against the two fingers. The dummies are set by the release step at three corners.

## DAC steering switches

The steering switches are 0.84/1 a unit instead of 0.42/0.5. With the shorter switches each reset of one integrator reached the other through the bit nodes, and the two paths pulled each other's phase by most of a code step near zero input.
