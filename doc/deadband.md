# Dead band of the model near zero input

The two converter paths pull each other's phase, so near zero input they lock and the count difference reads zero over a band of input. The model carries that pull as its coupling term, the lock half-width K, and `make deadband` sweeps the model finely across the null of trim code 32 to measure the band it leaves at the electrode.

## What the target runs

`make deadband` first runs the model bench at DEADBAND_CORNER (tt by default) for that corner's parameter file, then benches/model/deadband.py, which sets the file's coupling to COUPLING_KHZ and runs the model's electrode sweep:

```
make deadband                                  # tt, K from benches/phase_pull.inc
make deadband DEADBAND_CORNER=ff_hot           # another corner
make deadband COUPLING_KHZ=0.66                # any other K
```

The model runs with trim held at 32, init and short open, the high-pass held (`+hp_scale=1e-6`) and its noise samples removed, so the band is the pull's alone. The script finds the static null of code 32 from the parameter file and steps the electrode by 1 uV over 20 uV each side of it. Each level settles for 100 us and is read over a 50 ms window of whole periods of each stream. Just outside a band of half-width K the paths beat at sqrt(d² − K²) for a static rate difference d, which is about 0.12 kHz 0.1 uV past the edge at tt, so a 50 ms window holds six beats there and hundreds one step further out. A level reads zero below 5 Hz, a quarter of one count in the window. In lock the model's 1 ps time step leaves the two rates up to 1.5 Hz apart.

The coupling term is the corner's phase pull in benches/phase_pull.inc, the phase scan's lock half-width rounded up, which the phase scan's row phase_pull_bound guards (1.6 kHz at tt, against the 1.526 kHz it measured).

## Result at tt

One run on 2026-12-21 at tt at commit 6318029, with the preamplifier from the netlist extracted from its drawn core and the other blocks from their schematics.

| Figure | Value |
|---|---|
| Coupling K | 1.6 kHz |
| Window a level | 50 ms |
| Static null of code 32, at the electrode | −4.77 uV |
| Conversion gain at the null | 109.3 Hz/uV |
| Dead band, first and last zero level | −17.8 uV to +9.2 uV |
| Dead band width at the electrode | 28 uV (1 uV steps) |
| Dead band width in rate difference | 3.06 kHz |

Twenty-eight levels read zero, between 0.09 and 0.41 Hz. The nearest levels outside read −16.8 Hz (at −18.8 uV, just past the edge) and +340 Hz (at +10.2 uV), and beyond them the difference follows the static line with the Adler shortfall. The band's 3.06 kHz is twice K within the 1 uV resolution, so the model locks as its equation says. 28 uV at the electrode is about three code steps of the trim DAC at this corner, and an EEG signal below about ±14 uV about the channel's zero reads as nothing until the paths' coupling is cut (row phase_lock).

An earlier run of the same target, with K at 0.66 kHz (the figure of the review's scan at code 31, before the phase scan stood in CI), gave a band of 12 uV from −9.8 to +1.2 uV.
