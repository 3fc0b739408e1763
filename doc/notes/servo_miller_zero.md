# Servo OTA Miller nulling resistor

With 10 µA a side in the input pair (gm 240 to 280 µS) and 10 µA in each second-stage device (gm 120 to 145 µS), no res_high_po value worked at every corner. At 9 kΩ the zero went to the right half plane at ff 85 C (57.5 degrees). At 13 to 15 kΩ the loop gain levelled off near 0 dB above the zero, and the crossover jumped to 80 to 100 MHz at tt and ss -40 C. The loop was run in the loops deck with the integrator and its filter as the load.

The pair now takes 5 µA a side and the second stage 15 µA a side, which puts gm5 above gm1. With Rz of 6 µm of res_high_po_0p35 and 3.2 pF (40 µm by 40 µm) of Miller capacitance, the differential loop crosses at 4.7 to 9.4 MHz with 84 to 112 degrees over every corner at -40 and 85 C.
