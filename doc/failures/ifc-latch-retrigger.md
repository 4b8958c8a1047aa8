# ifc: reset latch set itself again

The first cut of lade_ifc was run in a plain transient at tt with a 0.5 uA sink, started from an initial condition on iin. Each firing gave a reset of about 180 ns instead of 50 ns, and the latch output q toggled three or four times per firing.

The pulse-width delay was driven from q. When rdel reset the latch, q fell and the delay node recharged at once, so rdel dropped again before qb had risen, and the half-reset latch set itself again.

The delay stage is now driven from pulse, the buffered qb, so rdel stays high until qb has really risen.
