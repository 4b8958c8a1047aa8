# Preamplifier: the output in use moves by a share of the OTA offset

The offset bench compares the preamplifier output in use (init and short open) with the output during calibration (both closed), each from an operating point under mismatch. The row init_diff allows ±0.2 mV. Over 20 samples it was met at tt (worst -0.166 mV) and missed at ss_cold (worst -0.226 mV, 3 samples outside) and at ff_hot (worst -0.460 mV, 12 samples outside), in runs of 2026-12-21.

## Cause

The difference is a fixed share k of the OTA's own offset: k is 0.25 at tt, 0.32 at ss_cold and 0.73 at ff_hot, with a correlation of 0.98 or better over the 20 samples. During calibration x and the output both sit at vref + V_os. In use, x stays there, since the OTA still holds it, but any current that flows between x or mid and a well on vref must pass through the element's out-side device, whose few pS turn it into a drop of k·V_os. Two currents were found, both proportional to V_os:

- The charge dummy on x (p_dum, body on vref) is fully on in use, because its gate is pulled to vss. Its source and drain are x, and although they have zero area and perimeter, a current flows between them and the well. In an exploratory copy of the netlist with that dummy's body on x, ss_cold sample 9 went from -0.226 to -0.003 mV. Which model term carries the current was not traced.
- The element's inner diffusion (mid, the drain of p_prx) sits in the vref well with 1.16 um2 of area, and at 70 C its junction leaks about 7 pS. With both dummies' bodies on their own nodes, ff_hot sample 8 went from -0.460 to -0.351 mV, and with the mid diffusion's area also removed it went to -0.008 mV.

The same runs with gmin at 1e-17 instead of 1e-15 moved ss_cold sample 9 by 3 uV, so the simulator's conductances do not cause it. Note that the release bench (init_release) cannot show it. That bench has no mismatch, so V_os is near zero, and 10 ms is a small part of the element's time constant of about 0.35 s.

## Fix

Neither copy above is a design. A well on x adds its junction to substrate, and an inner diffusion needs its area. The plan's fallback covers this case: run the last two steps of the search with init open after a settling wait, so the logic trims the offset in use. The other way is a dummy that does not conduct in use, which changes the charge that it takes back at release, so the release bench would have to be run again at three corners. The circuit was not changed, and the row stays open in signoff/pending.

## After the element was resized

The element was then resized to the rings that the layout draws (x-side 19.23/1), which puts 3.30 um2 of x and 8.52 um2 of mid, the latter with trench sidewall, in the vref well. The offset bench at ff_hot (20 samples, 2026-12-21) then read init_diff from -5.84 to +3.62 mV, about five to eight times the OTA's offset.

Part of that was the schematic's bookkeeping. The kit's models take any perimeter beyond W as trench sidewall, and the element's x terminal carried the dummy's gate edges as well as its own (29.12 um against a W of 19.23 um). Each inner terminal now has its own W as perimeter and the dummy's gate edges sit on the dummy. The offset bench of 2026-12-21 then gave:

| Corner | init_diff worst (mV) | Samples outside ±0.2 mV |
|---|---|---|
| tt | -0.162 | 0 of 20 |
| ss_cold | -0.185 | 0 of 20 |
| ff_hot | -3.76 | 19 of 20 |

At ff_hot the difference is still about five times the OTA's offset. It follows the larger x and mid diffusions in the vref well, which at 70 C conduct several times the element's 3 pS. A smaller x needs a smaller ring, which the extraction does not allow below about 6 um, and mid enclosed by its own ring adds a third gate. Either way the enclosed rings break the kit's rule poly.11, so the x node needs a new form in the plan, and the plan's second calibration pass with init open remains the way to trim the offset in use. The row stays open.

## With straight gates

The kit forbids the rings, so the element became two straight fingers with the dummy between them. In the first such drawing the x side's outer strips (mid) lay on trench along their whole length in the vref well, and init_diff at ff_hot read -6.82 mV (17 of 20 samples outside, extracted core, 2026-12-21). With off gates along those strips, mid touches trench only at its ends, and the CI run of 2026-12-21 at commit dd96120 gave:

| Corner | init_diff worst (mV) | Samples outside ±0.2 mV |
|---|---|---|
| tt | +0.015 | 0 of 20 |
| ss_cold | +0.047 | 0 of 20 |
| ff_hot | +0.739 | 12 of 20 |

## Attempts and what is left

| Attempt | Element | init_diff at ff_hot, worst of 20 |
|---|---|---|
| 1 | first cut, 4/1 device with its dummy on x | -0.460 mV |
| 2 | gate rings sized to what extracts | -3.76 mV |
| 3 | straight fingers, trench along mid | -6.82 mV |
| 4 | straight fingers, off gates along mid | +0.739 mV |

The difference is k·V_os, with k the ratio of the junction conductance on x to the element's. The two ends of x's contacted strip alone leave 0.6 um of trench, about 1.2 pS at 70 C in the kit's model, and a straight-gate x cannot lose them. The element itself may not exceed 2π · 1 Hz · C_B, 6.3 pS, or the high-pass corner leaves its row, so k stays above about 0.2 at ff_hot, and an OTA offset of 1 mV already leaves 0.2 mV. The plan's second calibration pass with init open would trim the offset in use, but it has to wait several times C_B/g, about a second, against the specification's 10 ms for the calibration. The row therefore stays open at ff_hot.
