# Overload recovery of the preamplifier

The preamplifier is built for ±4 mV at the electrode. A larger step at the electrode drives the OTA to a rail, and x is then no longer a virtual ground. The step couples onto x through C_A, and while the output sits at a rail the pseudo-resistor moves charge between out and x. When the input comes back, the output starts from that charge on C_B and returns only as fast as the pseudo-resistor lets it. The channel has no overload mode in this release, so we measured the recovery and state it here.

## Bench

benches/overload.sp is the preamplifier in the surroundings of benches/preamp_swing.sp: the bias block, the transconductor as load with its outputs near the integrator level, the trim DAC at code 32 and the electrode through 10 kΩ. init and short are open from the start, as after calibration. At 2 ms the electrode steps by 20 mV with 10 µs edges, stays there for 100 ms and returns to vref. The run then continues for 10 s. The deck does this twice, once for each sign of the pulse, and prints each figure with SIGN as pos or neg.

| Figure | Meaning |
|---|---|
| overload_SIGN_x_move_mv | largest move of x from its rest level during the pulse |
| overload_SIGN_x_drift_mv | change of x from 1 ms into the pulse to its end, the charge that the element moves while the output is at a rail |
| overload_SIGN_out_after_v | output 1 ms after the pulse, from its level before the pulse |
| overload_SIGN_band_ms | time from the end of the pulse until the output stays within ±0.4 V of vref |
| overload_SIGN_settle_ms | time from the end of the pulse until the output stays within 1 mV of its level before the pulse |
| overload_SIGN_band_returned, overload_SIGN_settle_returned | 1 if the output got there within the 10 s, else 0 and no time is printed |
| overload_SIGN_end_mv, overload_SIGN_slope_mv_per_s | output from its earlier level at the end of the run, and its slope over the last 100 ms |
| overload_SIGN_x_end_mv | x from its rest level at the end of the run |

The output returns at a rate set by femtoamps into 1 pF, so the deck tightens the charge and voltage tolerances as init_release.sp does. We first timed two runs of 107 ms at tt (8.7 s of CPU time together) and then two runs with 3 s after the pulse (25 s). With 1 ms as the largest time step, a whole run of both pulses takes about one CPU minute per corner, so 10 s after the pulse fits easily and every recovery below ends inside the run. With ngspice's default tolerances the 1 mV time of the positive pulse at tt came out 2.4% longer (1256 against 1227 ms).

The bench has no rows. It runs from sweeps/overload.toml, which includes the CI configuration and adds the bench, so `signoff sim sweeps/overload.toml overload --corner CORNER` runs it at any corner. `make overload` runs it at tt, ss_cold and ff_hot, two corners at a time, and writes build/overload/table.md.

## Results

`make overload` on 2026-12-21 at commit 9e0aa79, at the three CI corners, with the preamplifier extracted from its layout (two straight fingers per element device, off gates along mid) and the other blocks as schematics:

| Corner | Pulse | x step (mV) | x drift in the pulse (mV) | Output 1 ms after, from rest (V) | Back within +/-0.4 V (ms) | Back within 1 mV (ms) | Distance at the end (mV) | Slope at the end (mV/s) | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | +20 mV | 12.7 | -0.255 | +0.028 | 0.005521 | 1078 | -0.0886 | -0.000573 | 89 |
| tt | -20 mV | 12 | +8.91 | -0.721 | 3454 | 6849 | -0.108 | -0.00253 | 89 |
| ss_cold | +20 mV | 13.2 | -0.168 | +0.017 | 0.007104 | 1680 | +0.453 | +0.0084 | 101 |
| ss_cold | -20 mV | 12.3 | +8.86 | -0.662 | 5343 | not within 10 s | -4.45 | +12.4 | 101 |
| ff_hot | +20 mV | 12.3 | -0.416 | +0.046 | 0.005001 | 884.4 | +0.0269 | -0.00926 | 94 |
| ff_hot | -20 mV | 11.9 | +8.84 | -0.771 | 2162 | 4280 | +0.0268 | +0.00835 | 94 |

The CPU time is that of the whole run at the corner, both pulses together. Earlier runs of the same day gave the same picture with shorter times for the negative pulse: 1.9 s at tt, 2.5 s at ss_cold and 0.8 s at ff_hot within ±0.4 V with the first cut's 4/1 element, and 3.1, 4.7 and 0.7 s with the gate rings on the schematic. At ff_hot the rings' trench along mid leaked to vref and sped the return.

A positive pulse costs little. The output is back inside ±0.4 V within 8 µs of the pulse's end and within 1 mV after 0.9 to 1.7 s, the time the high-pass needs to remove an error of 17 to 46 mV.

A negative pulse blinds the channel. The output starts 0.66 to 0.77 V below its rest level, and it stays outside ±0.4 V for 2.2 s at ff_hot, 3.5 s at tt and 5.3 s at ss_cold. It is within 1 mV after 4.3 s at ff_hot and 6.8 s at tt, and at ss_cold it is still 4.5 mV away at the end of the 10 s run.

## Why the two signs differ

x steps by 12 to 13 mV for both signs, which is close to the 14 mV that the design review worked by hand. The difference lies in what the pseudo-resistor does while the output sits at a rail. We ran the deck once more at tt with the element's inner nodes printed (a probe outside the bench on 2026-12-21, not kept):

| At tt, 50 ms into the pulse | out (V) | x (V) | mid (V) | out-side gate (V) | x-side gate (V) |
|---|---|---|---|---|---|
| +20 mV | 0.120 | 0.912 | 0.205 | 0.282 | 0.524 |
| -20 mV | 1.681 | 0.892 | 0.997 | 1.180 | 0.524 |

With the output low, its level shift bottoms out at 0.28 V and mid follows out down to 0.2 V. The out-side device then has its gate above its source and is off, so x loses only 0.2 mV in 100 ms. With the output high, out is 0.79 V above x, about twice the widest difference in the element's own sweep (pr_iv, ±0.4 V). The out-side device is fully on and pulls mid to about 1.0 V, 0.1 V above x, while the x-side gate stays at its level 0.38 V below vref. The x-side device therefore conducts from mid into x, and x gained 5 to 6 mV in 100 ms in the probe, with the first cut's element (5.5 to 8.7 mV with the resized one). That is 0.6 to 0.9 pC on the 101 pF at x. After the pulse the output sits below x, where the out-side shift is bottomed out again (0.28 V at 103 ms in the same probe), so the charge flows back at about 120 fA (0.23 V on C_B in 1.9 s at tt).

## What is not covered

The runs use the schematics without mismatch, at the three CI corners only. The calibration logic is not in the bench, so nothing restarts a calibration. The converter follows the output in the channel and was not simulated here. The overload re-initialisation that the design review names as the remedy (finding R10) is not built.
