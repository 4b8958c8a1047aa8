# Preamplifier: release of init moved the output by millivolts

init_release at tt gave init_step_mv = -8.4 with the first init path, in which NMOS switches pulled the element gates to vss and so also collapsed the level shifts. On release the gates climbed back over about 20 us and overshot by 0.25 V. The element was therefore still partly on while its channel charge was released, and mid, left above x by the out-side gate's charge, drained into x over the following millisecond.

These changes were made in turn, with the step at tt after each:
- element devices cut from 8/2 to 4/1, at the same W/L (-3.5 mV)
- level shifts kept running during init, with transmission gates between each shift and its element gate, and a dummy on x about half the x-side device, switched against it (-1.1 mV, and -3.3 mV at ff_hot)
- out-side gate held at vss until short is released too, so mid drains into out, which the OTA holds, and a second dummy on mid (+0.26 mV, and +0.71 mV at ff_hot)
- 1 pF reservoirs on both shift outputs, so the gate line dips by tens of mV instead of 0.2 V when the element gate connects, and the two dummy widths set by simulation

The bench itself was a second problem. With the default tolerances the figure at ff_hot moved from -0.21 to +0.41 mV when the x dummy grew from 1.80 to 1.82 um, which no physical effect explains. The figure rests on a few fC on 100 pF, so the bench now runs with reltol=1e-5, vntol=1e-8 and chgtol=1e-17. Tightening those ten times further changed the ff_hot figure by 0.1 uV.

With dummies of 1.82/1 on x and 2.0/1 on mid, init_release gives +0.08 mV at tt, +0.04 mV at ss_cold and -0.03 mV at ff_hot. Note that the dummy sizes were set by simulation at these three corners. Mismatch and the drawn layout will move the result, so the offset bench with init open is the real check.
