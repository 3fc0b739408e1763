# Servo CMFB accuracy

The first CMFB was two sensing pairs into a diode-connected PMOS, with the OTA loads as its mirror. The op deck at tt, 27 C read 26 mV between the OTA output common mode and vcm. With a diode load the CMFB gain is near one, so every current ratio error between the OTA tail, the CMFB tails and the PMOS mirror turns into input offset of the CMFB. The vbn mirror with W=2 gave 4.47 µA instead of 5 µA, and Mtail gave 20.85 µA instead of 20 µA.

The CMFB now has a mirror load (M7 and M8) and a high-impedance output, so ratio errors only move cmc. The sensing pairs are degenerated with 50 µm of res_high_po each, and a series R5 and C1 (33 µm and 66 µm by 66 µm) from cmc to vdd set the dominant pole and a zero below the crossover. The error is now 0.4 to 1.1 mV across tt, ss and ff at -40, 27 and 85 C with vcm at 0.85 and 0.95 V (op deck), and the CMFB loop keeps 58 to 74 degrees (loops deck).

The pfet_01v8 mirror of the first cut needed 1.34 V of Vsg at ss -40 C and left cmc at 0.3 V, which pushed the sensing devices into triode and gave a 20 mV error. Both the mirror and the OTA loads are pfet_01v8_lvt now.
