# Preamplifier: fold sinks dominated the noise

With the OTA biased correctly, .noise from 1 to 200 Hz at tt gave 6.0 uVrms at the input, against a budget of 6 uVrms for the OTA and replica. Each 16/16 NMOS fold sink contributed more output noise than an input device, since its gm was 24 uS against 20 uS for the input device, and nfet_01v8 flicker noise is high.

Each sink is now two 16/20 devices in series. At fixed current the sink's flicker noise current falls with L squared. We also lengthened the PMOS mirror sources to 8/16 and set the cascode gate so that the fold nodes sit near 0.28 V, because a first attempt left the stacked sinks in triode and the cascodes then carried the noise. preamp_noise then gave 2.93 uVrms at tt, 2.97 at ss_cold and 2.92 at ff_hot. With the larger input pair that the offset later asked for, it gives 2.54, 2.56 and 2.55.
