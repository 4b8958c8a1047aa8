# Offset bench: no open operating point at 10 nV

With the preamplifier extracted from its layout, the CI run of 2026-12-21 at commit 186b21f stopped on ss_cold sample 6 of the offset bench. The operating point with init and short open failed gmin and source stepping at 1e-15 S and again at the bench's retry with 1e-14 S, and ngspice's transient start left x 32 mV above vref, far from any equilibrium.

## Cause

The deck converged node voltages to 10 nV (vntol = 1e-8), taken over from the release bench, where charges of a few fC matter. On nodes that hang on femtoamps, Newton steps at that tolerance did not settle. A nodeset at the closed state's exact voltages did not help, and a DC sweep of init from vdd to 0 did converge (-0.760 mV against -0.721 mV closed) but took 9.5 minutes for one sample.

## Fix

The deck now uses ngspice's default voltage tolerance of 1 uV and keeps reltol at 1e-5. The same sample then converges at 1e-15 S (-0.736 mV), within 24 uV of the sweep, against the init_diff row's ±200 uV. No sample of the CI run at 9e0aa79 needed the 1e-14 S retry.
