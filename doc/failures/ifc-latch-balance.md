# ifc: reset latch parked at its balanced point

The ifc bench was run at every corner in the signoff environment (compatibility mode hsa, Gear integration) at 0.26, 0.5 and 0.74 uA. In each of the first three versions of the one-shot, the path stopped after a few firings at some corner and current. The latch sat with q and qb both near 0.9 V, pulse at about 1.15 V and iin held just below vdd.

A latch at its balanced point is unstable in silicon, but with time steps much longer than its regeneration time ngspice can hold it there. Three parts of the one-shot let it get there and stay. rdel came from a plain inverter, so the delay loop pulled the latch back toward balance. The reset switch was driven straight from qb and released the comparator before the latch had flipped, which turned set into a runt pulse. The delay's recharge PMOS (0.42/0.15) was strong enough at mid-rail to keep the delay node high, so a balanced latch never timed out. The first Schmitt trigger tried on rdel also failed at ff_hot, because its feedback devices were stronger than its input stack and rdel never rose.

rdel now comes from a Schmitt trigger with weak feedback devices, the switch is driven through two inverters that add a few ns, and the recharge PMOS is 0.42/1, so a latch left near balance is always reset by the delay. The path now fires regularly at every corner and current with the time step limited to 1, 2 or 5 ns and from a DC start.
