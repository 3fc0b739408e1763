# Injection filter pole and the ac corners

The RC filter between the integrator and the injection gates (R3, R4 of 1 MΩ and C3, C4 of 8 pF in mt_integ) puts a pole near 20 kHz, about 6.6 times the servo's unity-gain frequency of 3 kHz. The servo's sensitivity then rises above 1 before it returns to 1, so the passband peaks by 0.86 to 0.91 dB near 10 kHz. The ac bench of commit 62b07b7 took both -3 dB points from that peak, which put hp_khz at the passband's -2 dB point and bw_mhz short of the true corner. Both corners are now taken 3 dB below the gain at 1 MHz, and the peak above that gain is printed as peaking_db. At tt, -40 C hp_khz moved from 3.13 to 2.67 kHz and bw_mhz from 16.6 to 20.4 MHz. The hp_corner row is met at every corner and temperature end, so the filter was left as it is.

Moving the pole up lowers the peaking and adds phase margin to the servo, at the cost of less filtering of the OTA path at 1 MHz. Two ways of moving it three times higher were simulated at tt by editing the built netlist of mt_integ in a scratch copy (`signoff sim signoff/mastertrim.toml ac|loops|noise --corner tt --samples 0`). Settling was not simulated, and the filter's time constant in the table is computed from R and C.

| filter | pole (kHz) | peaking at -40 / 85 C (dB) | hp_khz at -40 / 85 C | servo_pm_deg | vn_1mhz_nv at 27 / 85 C | time constant (µs) |
|---|---|---|---|---|---|---|
| 1 MΩ, 8 pF (present) | 20 | 0.86 / 0.89 | 2.67 / 2.60 | 81.2 | 6.047 / 6.678 | 8.0 |
| 333 kΩ (L = 330 µm), 8 pF | 60 | 0.35 / 0.36 | 2.92 / 2.85 | 87.0 | 6.057 / 6.690 | 2.7 |
| 1 MΩ, 2.7 pF (11.55 µm square) | 60 | 0.36 / 0.37 | 2.92 / 2.84 | 86.9 | 6.078 / 6.712 | 2.7 |

The shorter resistor is the better option. It gives the same peaking and margin as the smaller capacitor, costs only 0.01 nV/√Hz at 1 MHz because the filter resistor's own noise falls with its value, and frees two thirds of the resistor's area. Its shorter time constant also lets a 2 µs clear of the servo remove about half of the filtered correction instead of about a fifth, which helps review R20. The servo corner rises by about 9 %, still well inside 1.5 to 6 kHz, and the model's filter pole must follow it. The change was made with the servo clear of review R20 (see the note on the servo clear on a gain change). In the CI run of commit 3fbd43d the peaking reads 0.34 to 0.36 dB at the corners and temperature ends and hp_khz 2.12 to 3.94 kHz.
