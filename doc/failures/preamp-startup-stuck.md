# Preamplifier: start-up stuck with the small element

The start-up window run of the crossings (sweeps/startup_window.sp, the startup bench over 1 ms) found the preamplifier stuck at ss_cold and at ss, 0 C, 1.65 V with low passives: after the supply ramp the output sat 0.58 and 0.61 V below vref, already while init was closed, and stayed there. The startup row was met, because it only asks that the output stop moving.

## Cause

While init is closed, the two PMOS of the element, gates at vss, are the only path between x and out. During the ramp x was still above vref, so the OTA drove out down. With out low, the out-side device had only mid (about 0.6 V) against its gate, below its threshold at ss and 0 C, so it turned off and the loop could not pull out back up.

## Fix

The element was resized to the rings that the layout draws, which makes the out-side device five times wider (20.35/1 against 4/1). The same run then started at every CI corner and crossing with the output within 0.9 mV of vref while init was closed. The startup bench now prints that level, and the row startup_level holds it within 5 mV, so a stuck start fails CI. A PMOS-only init path still depends on that device's width at the slow, cold corner.

## Again with the two-finger element

When the element was redrawn as two fingers with the dummy between them, each x-side finger was first 9.6/1, half of the device. While init is closed the dummy is off, so only the first finger joins x to mid, and the start-up bench at ss_cold held the output 123 mV below vref (startup_level). Making the out-side fingers twice as wide did not help (121 mV); making the x-side fingers 19.23/1 each, as wide as the whole device before, did (-1.1 mV). The x-side replica grew with them to keep the element's current in use.
