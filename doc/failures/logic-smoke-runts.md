# Runt pulses in the logic smoke bench

With the short build of the logic (35 us windows), logic_smoke kept code 3 where a pulse_p stream about 8% faster than pulse_n must drive the code to 1. The pulse streams written out from that run held 9 runts on pulse_p and 6 on pulse_n in 360 us: pulses that rose to 0.94 V and fell back within 1.5 ns, each next to a full pulse. The logic's input bridge switches at vdd/2, so each runt toggled a stream's flip-flop and the window counts went wrong, once by enough to step the code back up.

The runts came from the integration, not from the converter path. The bench ran with Gear, reltol 3e-3 and a 20 ns maximum step, and the reset latch rang after each firing. One path alone, fed by lade_bias at 0.5 uA for 100 us, gave 90 clean pulses of 40 to 48 ns with Gear, the default reltol and a 5 ns or 2 ns maximum step, and runts with a 20 ns step and reltol 3e-3. The smoke bench now uses the default reltol and a 5 ns maximum step, as the channel benches do.
