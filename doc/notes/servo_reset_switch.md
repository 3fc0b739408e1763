# Servo reset switch at mid-rail

The reset transmission gates were nfet_01v8 W=1 and pfet_01v8 W=2 at L=0.15. In the power-up deck at ss, 1.62 V, -40 C, the summing node sat 43 mV above the OTA output in reset with only 0.12 µA through the input resistor, which means about 360 kΩ. At 0.9 V neither device turns on with 1.62 V on its gate. The switches are now nfet_01v8_lvt W=2 L=0.15 and pfet_01v8_lvt W=2 L=0.35, and the drop is below 2 mV at every corner that was run.
