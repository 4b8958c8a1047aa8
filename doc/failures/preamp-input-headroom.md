# Preamplifier: input pair left the tail without headroom

The first cut of lade_preamp used sky130_fd_pr__pfet_01v8 for the input pair (160/2 at 1 uA) and for the bias and mirror devices. A quick testbench at tt, with an ideal 0.5 uA sink on b_ota and a 100 fF load, gave 34.7 dB of gain at 10 Hz instead of 40 dB. The tail node sat at 1.737 V, 63 mV below vdd, and the PMOS mirror node at 0.1 V.

With its gate at vref (0.9 V), a pfet_01v8 pair needs about 0.83 V of source-gate voltage at this density, so the tail current source was left in triode and the OTA had little gain.

We moved the input pair, the b_ota diode, the tail and the PMOS mirror to pfet_01v8_lvt. The pair then needs about 0.36 V, the tail sits near 1.26 V at tt, and preamp_ac gives 39.9 dB at every corner.
