# Two-path drift near zero input

The pathdrift bench holds the channel core (bias, preamplifier, transconductor, trim DAC and both converter paths) with the input shorted and init closed, as during calibration, and a supply through bond wires. It sets trim codes 27, 31, 33 and 37 in turn and reads each path's rate from 25 pulse periods from the sixth rise, 40 µs a code. Its figure is the worst deviation of codes 31 and 33 from the straight line through codes 27 and 37, as a share of one code step, and its row path_lock asks for at most 10% at tt.

The bond-wire inductance makes the run slow, about 11 CPU minutes at tt, so the bench runs outside CI. In CI the phase scan judges the two paths' pull instead (row phase_lock).

## Running it

sweeps/pathdrift.toml includes the CI configuration and adds the bench and its row. `make pathdrift` runs it at tt on one core, writes the log, the CPU time and the figures to build/pathdrift/, and fails unless signoff judged the row and the bench printed all six figures:

```
make pathdrift
signoff sim sweeps/pathdrift.toml pathdrift --corner tt    # the same run by hand
```

## Result

`make pathdrift` on 2026-12-21 at tt, with the preamplifier simulated from the netlist extracted from its drawn core and the other blocks from their schematics. Other simulations shared the machine, and the run took 657 s of CPU time and 11 minutes of wall time. A second run gave the same figures.

| Figure | Value |
|---|---|
| Rate difference at code 27 | -6.319 kHz |
| Rate difference at code 31 | -3.238 kHz |
| Rate difference at code 33 | -0.085 kHz |
| Rate difference at code 37 | +2.993 kHz |
| Code step from codes 27 and 37 | 0.931 kHz |
| lock_error_pct | 69.5% |

The row path_lock is missed (69.5% against at most 10%). Code 31 sits 0.69 of a step below the line and code 33 0.70 of a step above it, so the two inner codes are 3.4 steps apart where the line puts them 2.

## Reading the figure

The phase scan shows why a single start cannot give the line. At code 31 it read rate differences from -2.89 to +0.16 kHz over six starting phases of path b at tt, and a trial of the same netlist at codes 15 to 47 found two starting phases up to 2.6 kHz apart at one code. Each code of pathdrift starts both paths from the same levels and reads at most a fifth of a beat period, so each of its four differences carries the pull at one phase, which is as large as a code step. The same bench read 136.9% in CI runs before the channel netlist was split into levels, with the same blocks. We did not trace that difference.
