# Preamplifier: the input short stored part of the electrode on C_A

The first short was a transmission gate from in to vref (2/0.15 NMOS and PMOS), with C_A's bottom plates on in. That gate is about 4.4 kOhm at tt and 35 kOhm at ss_cold, where vref sits mid-rail on a 1.65 V supply, against the electrode's 10 kOhm source. During calibration in therefore kept part of the electrode's voltage, and C_A stored it with x at vref. Once released, the output moved by 100 times the difference between the electrode and that stored part, so a later -4 mV drove it past its 0.4 V swing.

We ran preamp_release on that schematic (ngspice on the netlist that signoff wrote, with the old cell swapped in, 2026-12-21). With the electrode at +4 mV through calibration, in sat 1.2 mV above vref at tt and 3.1 mV above at ss_cold. After release the -4 mV level gave:

| Corner | release_peak_v | -4 mV step against 0.4 V |
|---|---|---|
| tt | 0.514 | 129% |
| ss_cold | 0.616 | 154% |

## Fix

C_A's bottom plates now sit on an inner node, plate. A series transmission gate from in to plate opens while short is asserted, and a minimum transmission gate holds plate at vref. The electrode then drives nothing during calibration, so plate stays at vref at every corner whatever the electrode does. The series gate uses LVT devices (4/0.15 NMOS, 4/0.35 PMOS), which keeps it at 2.0 kOhm at ss_cold, 0.7 kOhm at tt and 0.4 kOhm at ff_hot (.op of the gate alone at vref). In series with C_A and the 10 kOhm electrode that leaves gain, noise and supply rejection where they were. With signoff sim on 2026-12-21, preamp_noise moved from 2.5400 to 2.5403 uVrms at tt, from 2.5624 to 2.5633 at ss_cold and from 2.5520 to 2.5523 at ff_hot, and psrr by less than 0.01 dB. Its channel charge at release lands on plate and drains through the electrode within a few microseconds.

With the new cell, signoff sim of preamp_release on 2026-12-21 gave:

| Corner | release_peak_v | -4 mV step against 0.4 V |
|---|---|---|
| tt | 0.395 | 98.7% |
| ss_cold | 0.392 | 98.0% |
| ff_hot | 0.397 | 99.3% |

The remaining shortfall of 1 to 2% is the gain error and the element's slow drift over the 80 us that the bench holds -4 mV.
