# ifc: a second pulse at ss_cold in the model bench's chain

In the model bench's back-end chain at ss_cold, with a 5 ns maximum time step, pulse_n fired twice once in about 250 firings: a second rising edge 56 ns after the first. The comparator's output recovers in about 50 ns, about as late as the one-shot's reset ends, so the set input is still high when the reset lets go and the latch sets itself again. A 1 ns run of the same chain did not show it, so the margin is about zero rather than negative.

The model bench counts such edges as retriggers and reads rates by firings, so its figure is not moved. The converter's own benches have no row on this margin yet, and it is listed as ifc_retrigger; widening the one-shot's reset against the comparator's recovery is the repair to try.
