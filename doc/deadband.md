# Dead band of the model near zero input

The two converter paths pull each other's phase, so near zero input they lock and the count difference reads zero over a band of input. The model carries that pull as its coupling term, the lock half-width K, and `make deadband` sweeps the model finely across the null of trim code 32 to measure the band it leaves at the electrode.

## What the target runs

`make deadband` first runs the model bench at DEADBAND_CORNER (tt by default) for that corner's parameter file, then benches/model/deadband.py, which sets the file's coupling to COUPLING_KHZ and runs the model's electrode sweep:

```
make deadband                                  # tt, K = 0.66 kHz
make deadband DEADBAND_CORNER=ff_hot COUPLING_KHZ=K   # K: phase_scan's lock_khz at ff_hot
```

The model runs with trim held at 32, init and short open, the high-pass held (`+hp_scale=1e-6`) and its noise samples removed, so the band is the pull's alone. The script finds the static null of code 32 from the parameter file and steps the electrode by 1 uV over 20 uV each side of it. Each level settles for 100 us and is read over a 50 ms window of whole periods of each stream. Just outside a band of half-width K the paths beat at sqrt(d² − K²) for a static rate difference d, which is about 0.12 kHz 0.1 uV past the edge at tt, so a 50 ms window holds six beats there and hundreds one step further out. A level reads zero below 5 Hz, a quarter of one count in the window. In lock the model's 1 ps time step leaves the two rates up to 1.5 Hz apart.

The coupling term should be the phase-scan bench's lock half-width at the corner. That bench's figure was not in the configuration for this run, so K is 0.66 kHz, the design review's lock half-width at tt (finding W3).

## Result at tt

One run on 2026-12-21 at tt, with the preamplifier from the netlist extracted from its drawn core and the other blocks from their schematics. The model bench took 261 s of CPU with other simulations on the machine, and the sweep 11 s.

| Figure | Value |
|---|---|
| Coupling K | 0.66 kHz |
| Window a level | 50 ms |
| Static null of code 32, at the electrode | −4.77 uV |
| Conversion gain at the null | 109.3 Hz/uV |
| Dead band, first and last zero level | −9.8 uV to +1.2 uV |
| Dead band width at the electrode | 12 uV (1 uV steps) |
| Dead band width in rate difference | 1.31 kHz |

Twelve levels read zero, between 0.36 and 1.5 Hz. The nearest levels outside read −19 Hz (at −10.8 uV, just past the edge) and +380 Hz (at +2.2 uV), and beyond them the difference follows the static line with the Adler shortfall. The band's 1.31 kHz is twice K within the 1 uV resolution (1.32 kHz), so the model locks as its equation says, and 12 uV at the electrode is 1.4 code steps of the trim DAC at this corner (0.97 kHz or 8.8 uV a step).
