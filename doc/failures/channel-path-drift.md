# Rate difference near zero input is off its line

The pathdrift bench holds both converter paths with lade_bias, lade_preamp (input shorted, init closed), lade_gm and lade_dac, an estimated 5 fF between the two integrator wires and bond-wire supplies. It sets trim codes 27, 31, 33 and 37 in turn and takes each path's rate from 40 pulse periods. At tt the rate difference was -5.4, -1.44 (31), +0.38 (33) and +4.59 kHz (37) without the coupling, and -1.07 (31) and +0.27 kHz (33) with it. The paths do not lock: the difference changes sign between codes 31 and 33 and never sits at zero. But the inner codes lie 29% of one code step off the straight line through codes 27 and 37 with the coupling, against the row's 10%.

Without the coupling the same bench gives 21%, and nearly all of it is at code 33: the step from 31 to 33 is 1.82 kHz where the line gives 2.0. Codes 31 and 33 differ in every bit, so this is the DAC's step across its middle code, about 0.2 kHz or 0.17 mV at the transconductor input. The coupling adds about 8% of a step by pulling the two rates together.

The cause of the middle-code step has not been isolated yet (unit drain voltages, switch charge or the steering inverters are the candidates, and the integration error of a 5 ns step is about 0.2 kHz in a 25 us run). The last full run of the day gave -4.37, -0.96, +0.23 and +4.15 kHz with the coupling, which puts code 33 61% of a step off the line while code 31 sits on it, so the middle-code step is the part to chase. The row stays open with one attempt recorded.

## Second attempt: the middle code is not the cause

With the half-swing converter and the DTMOS transconductor, pathdrift at tt (2026-12-21, runs of 25 periods from the 6th rise, 40 us each) gave -7.29, -2.45, -1.15 and +3.14 kHz at codes 27, 31, 33 and 37, 64.6% of a step off the line, now at code 31.

A .op of the DAC alone at every code (bias and DAC, outputs held 0.2 V below vdd, tt) gives steps of 0.593 nA with the 31 to 32 step at 0.598 nA, so the DAC's middle step is within 1% of the others. The deviation comes from the paths themselves. In plain ngspice decks of bias, transconductor, DAC and both paths (no preamplifier, ideal supplies, no wire coupling, tt), code 31 read -0.755, -0.701, -0.258 and +0.053 kHz and code 33 read 1.337, 1.481, 1.923 and 1.669 kHz as ib started 0.05, 0.10, 0.15 and 0.20 V below vdd, with ia always 0.02 V below. The measured rate difference therefore depends on the paths' starting phase by about 0.8 kHz, most of a code step. The two paths pull each other's phase through the blocks they share, and a window much shorter than the beat period reads the free-running difference plus a pull that depends on the phase. Removing the 5 fF wire coupling does not remove it, and neither did 10 pF on b_gm or on b_dac in those decks (code 31 read +0.607 and -1.042 kHz, and -0.348 and -0.915 kHz, at the two phases).

The row stays open. The coupling path inside the transconductor, the DAC and the bias lines has not been isolated, and a bench that averages over the phase (several starting phases, or windows of a whole beat period) would give the line itself. Two attempts are recorded.

## Third attempt: longer steering switches

Removing the DAC from those decks cut the phase dependence of code 31 from 0.81 to 0.23 kHz, while ideal sinks in place of the transconductor or ideal bias for the two paths did not reduce it. The DAC's steering switches were 0.5 um long, and each reset of one integrator reached the other through the bit nodes. With switches 2 um long (same W/L) the phase dependence of code 31 fell to 0.10 kHz in the same decks.

pathdrift at tt (2026-12-21) then gave:

| Steering switches | Codes 27, 31, 33, 37 (kHz) | lock_error_pct |
|---|---|---|
| 0.42/0.5 a unit (before) | -7.29, -2.45, -1.15, +3.14 | 64.6 |
| 0.84/1 a unit (kept) | -7.08, -2.25, -0.22, +4.21 | 27.3 |
| 1.68/2 a unit | -6.60, -2.94, +0.12, +3.58 | 60.1 |

The 1 um switches are kept. With 2 um the larger switch capacitance on the integrators slows both paths and the inner codes move off the line again, so the switch's coupling is not the only part. The row stays open with three attempts recorded.

The half-swing converter with the DTMOS transconductor also fires a little slower in this bench, and the 31st rise of a path no longer came inside the 37 us run, so the measure failed. Each code now runs for 40 us.

## On the extracted preamplifier

Once the channel configuration simulated the preamplifier from its layout, pathdrift read 120.5% at commit 186b21f and 136.9% at dd96120 (CI runs of 2026-12-21). At dd96120 the rate differences at codes 27, 31, 33 and 37 were -7.70, -1.94, -0.92 and +3.03 kHz, with a step of 1.07 kHz, so code 31 sits 1.5 kHz above the line and the two inner codes are barely a step apart. The preamplifier is the only block that changed since the 27.3% on its schematic (redrawn element, off gates along mid, its extracted wiring), and which of these moves the paths' phase was not traced.
