# Preamplifier: operating point failed at ss_cold

preamp_ac and pr_iv ran at tt and ff_hot but failed at ss_cold with "Transient op failed, timestep too small". Running the cell alone at the ss corner showed the real error: "Fatal: Pclm = -0.0043 is not positive" for model bin 41 of nfet_01v8, used by the 0.42/20 diode that sets the NMOS cascode gate.

The kit's ss parameters put that bin's channel-length modulation coefficient below zero, and BSIM4 refuses the device.

We widened the two diodes to 0.65/20, which falls in a different bin. Every bench now runs at the three corners.
