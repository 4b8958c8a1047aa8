# ifc: level-restore PMOS leaked at ff_hot

In the ifc bench at ff_hot (1.95 V, 70 C) the path fired during the supply ramp and then stopped, with the fire node stuck near 1.07 V and iin held at vdd.

The level-restore PMOS after the comparator was a pfet_01v8_lvt of 2/0.35. A DC sweep of that device at ff_hot showed 0.27 uA with its gate at its source, more than the 0.25 uA pull-down on fire, so fire never returned low.

The device is now 1/1. At ff_hot it leaks about 1 nA, and it still trips after o1 falls by about 0.45 V at tt.
