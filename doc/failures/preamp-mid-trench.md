# Preamplifier: trench along mid shunted the element at 70 C

In the first drawing with straight gates, the x side's two outer strips (mid) ended on trench along their whole length, 19.83 um each beyond the gate edge, inside the vref well. The schematic and the extraction both carried that perimeter, and every preamplifier row was met, but the figures at ff_hot were held up by it:

| Figure at ff_hot, replicas 77/1 and 38.5/1 | Trench along mid | Off gates beside mid | Run |
|---|---|---|---|
| highpass | 0.318 Hz (extracted) | 1.17 Hz (schematic) | preamp_ac, 2026-12-21 |
| init_diff, worst of 20 samples | -6.82 mV (extracted) | -0.48 mV (schematic) | offset, 2026-12-21 |

## Cause

At 70 C the sidewall of a p+ strip in the kit's model conducts about 1.8 pS per um at zero bias, so mid leaked tens of pS to vref, far more than the element's own few pS. mid is the element's midpoint, so the shunt divided the feedback current and lowered the high-pass corner at ff_hot to a third of its value at tt. It also let the output in use drift from the calibrated one by several times the OTA's offset, since the current into the shunt has to pass the out-side device. A review of the changed plan worked the same case by hand (U1 in the review table).

## Fix

Each of these strips now lies between its finger and an off gate on vdd (19.23/0.5), with a vref strip beyond, so mid touches trench only at its two ends. With the shunt gone, the element's replicas went back from 77/1 and 38.5/1 to 110/1 and 55/1 to keep the high-pass corner under 1 Hz at ff_hot.

## Floating strips beyond the off gates

The first version left the strips beyond the off gates uncontacted. On the extracted core at ss_cold, the release bench's operating point then failed gmin and source stepping, and ngspice's transient start settled with the output 138 mV below vref while init was still closed, so init_step read -546 mV (init_release, 2026-12-21). The floating strips were held only by an off device and a junction at 0 C. Tied to vref, as the review had drawn them, the same bench reads -0.01 mV at ss_cold.
