# Servo OTA false state in reset

With rst high each reset switch ties an OTA output to its own input. The op deck found a second stable point at every corner with the outputs near 0 V. The input pair was then cut off, the fixed share of the load held the first-stage outputs near vdd, and the second stage could not pull up. The CMFB could not help, because its only control was a small share of the load.

Every first-stage load is now set by the CMFB (M3 and M4 on cmfb), so a low output also turns the load off. A weak pfet_01v8 (M13, M14, W=0.42 L=2) from each first-stage output to vss, gated by the matching OTA output, then pulls the node down and starts the second stage. It stays off in operation because its Vsg is only the first-stage output minus the OTA output (0.3 to 0.5 V). A larger lvt clamp was rejected because it would conduct in normal operation at ff -40 C.

After the change the op deck in reset settles at 0.90 V at tt, ss and ff, and a power-up transient from 0 V with rst high (power-up deck) settles to 0.9007 V at tt 27 C, ss -40 C, ss 85 C and ff -40 C.

M13 and M14 were later replaced by a start-up branch that pulls the first stage down while both outputs are low (see the note on the held servo amplifier stuck low).
