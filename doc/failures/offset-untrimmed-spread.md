# Offset before trim: twice the planned spread, set by the converter paths

The plan budgets 4.9 mV (sigma) for the channel's offset before trim, referred to the transconductor input, so that 20 samples stay near ±11 mV inside the ±27 mV trim range. The offset bench measured 9.26 mV at tt, 10.91 mV at ss_cold and 7.98 mV at ff_hot over 20 samples each (runs of 2026-12-21). Every sample was inside the trim range, the worst at -18.2 mV (ss_cold). Three sigma is 27.8 mV at tt and 32.7 mV at ss_cold, which is past the range. A normal fit to the 20 samples puts about 2% of dies at ss_cold out of trim.

| Part | Budget (sigma) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA | 0.5 | 0.40 | 0.41 | 0.39 |
| Transconductor, pair and tails | 3.7 | 2.65 | 3.18 | 2.08 |
| Converter paths | 3.0 | 7.78 | 9.12 | 6.82 |
| DAC at code 32 | 0.5 | 0.06 | 0.06 | 0.06 |

## Cause

The converter paths fire 7.9 to 8.4 kHz apart (sigma) at equal sinks, about 0.9% of the rate, where the plan allows 0.4%. That is what the converter's note on the comparator offset predicted: two comparators of about 1.4 mV each and the two threshold dividers give about 2.2 mV of threshold difference, and each mV is 0.4% of rate against the 0.25 V swing. The paths' share is larger at ss_cold only because Gm is lower there (0.61 against 0.68 uS at tt), while the rate difference stays the same.

## Fix

The comparators need about 0.5 mV (sigma) each at the same delay, as the plan states, and the threshold dividers a little better than their present 0.9 mV. The converter's note lists what was tried and why larger loads cost delay. No circuit was changed for this note. The residual after calibration, which the model will give, does not depend on the spread as long as the trim range covers it.

In the CI run of 2026-12-21 at commit b81bea7, after the DTMOS transconductor, the lower degeneration and the resized element, the offset before trim was 7.44, 8.87 and 6.37 mV (sigma) at tt, ss_cold and ff_hot, with the paths at 7.11, 8.49 and 6.17 mV and the transconductor down to 1.1 to 1.8 mV. Three sigma is 22, 27 and 19 mV against a trim range of at least 26.8 mV.
