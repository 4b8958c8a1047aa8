# ifc: comparator load left no drain voltage for the input pair

To cut the comparator offset, the mirror load was first lengthened to pfet_01v8 1/8 and then enlarged to 4/4 (W/L of 1), with the input pair at 8/2. Both versions stopped in the ifc bench set-up: the 1/8 load at tt and the 4/4 load at ss_cold (1.65 V, 0 C), at 0.26 and 0.74 uA. In each case iin sat at vdd with set high and the reset held on.

The diode-connected PMOS needs about 1.1 V of gate drive at 0.5 uA at ss_cold (1.2 V for the 1/8 load at tt), which put d1 at the tail voltage. With iin at vdd the tail rose, the pair device on iin went into triode, and the device on vth took the tail current, so the comparator reported a firing while iin was at vdd and the path locked with its reset on. The 2/2 regular load of the first cut still worked, but at ss_cold it left only about 20 mV across the pair device at the crossing.

The loads are now pfet_01v8_lvt 4/4. At ss_cold d1 sits about 0.45 V above the tail at the crossing and the vth device stays off with iin at vdd. The path fires at every corner at 0.26, 0.5 and 0.74 uA.
