# Channel: conversion gain fell below its typical row

After the converter moved to 2 pF over 0.25 V and the transconductor's pair got its wells on its gates, the channel bench at tt gave 88.2 Hz/uV against channel_typ's 90 to 150 (signoff sim, 2026-12-21). The same bench had given 95.7 Hz/uV with the half-swing converter and the earlier transconductor.

## Cause

Two changes lowered the gain at once. The half swing made the comparator slower, and the dead time grew from 93 to 108 ns to 128 to 140 ns, which costs about 6% of gain (the converter's dead-time note). The DTMOS pair's well junction puts about 0.42 pF on the preamplifier's output instead of 0.15 pF, the loop crossover fell from 25 to 21 kHz, and the 30 us levels of the channel bench end further from settled. Gm itself was unchanged at 0.68 uS.

## Fix

The degeneration went from 382 um to 345 um of res_xhigh_po, and the DAC's replica with it, so Gm is 0.75 uS at tt and the trim range in mV is unchanged (27.8 mV at tt). gm_flat stays met at every corner (0.88% at ff_hot, the tightest). The channel bench then gave 97.2 Hz/uV at tt, and after the DAC's steering switches were lengthened 96.6 Hz/uV, with 76.8 and 119.4 Hz/uV at ss_cold and ff_hot (CI run of 2026-12-21). 330 um was tried first and took gm_flat to 1.001% at ff_hot.

A larger Gm also slows pulse_p during calibration, where the bench holds the transconductor's reference 0.3 V low, and each window waits for a pulse_p edge. done moved to 77.4 us at ss_cold, close to the 78 us at which the bench stops its clock. The channel build's settle went from 32 to 8 clocks, and done now comes at 71.4 to 74.6 us.
