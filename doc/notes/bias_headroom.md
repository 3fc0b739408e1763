# Bias p-side headroom

A pfet_01v8 of W=8 L=2 needs 1.29 V of source-gate voltage at 10 µA at tt and 1.38 V at ss, -40 C (op deck of one diode). Placed as the p-diode of the beta multiplier, it would leave 0.24 V at 1.62 V for the K=4 device and the resistor. The core p-mirror (Mp1, Mp2) is therefore W=16 L=2, and vbp comes from a third 10 µA branch (Mn3 into the W=8 L=2 diode Mp3). This is what brings the bias to about 30 µA.
