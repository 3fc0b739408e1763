# Servo corner over mismatch

The own row hp_corner_mismatch runs the ac bench with 10 mismatch samples at each corner. It is met, but with little margin at ss, because the injection gates' common mode no longer follows the input's once the devices mismatch. Without mismatch inj_cm_error_mv stays within 1.5 mV at every corner, as review R10 asks. Over the samples it spreads with a sigma of 6 to 7 mV, most likely from the offset of mt_cmfb's sensing pairs (not checked device by device), and k moves by about 14 % for each 10 mV of that error.

The table below gives the spread of the 10 samples at each corner's own supply and temperature (`signoff sim signoff/mastertrim.toml ac --corner C --samples 10`, schematic).

| corner | hp_khz min to max | hp_khz sigma | inj_cm_error_mv min to max | inj_cm_error_mv sigma |
|---|---|---|---|---|
| tt | 2.18 to 2.94 | 0.20 | -13.4 to 10.5 | 6.4 |
| ss | 1.59 to 2.42 | 0.22 | -14.5 to 10.9 | 6.7 |
| ff | 2.97 to 3.70 | 0.20 | -12.0 to 10.8 | 6.1 |

The lowest sample at ss is only 6 % above the 1.5 kHz limit. The row runs at -40 C only, and at 85 C the corner without mismatch is another 3 % lower, so the same draw would be close to the limit there. Larger sensing devices in mt_cmfb or a trimmed CMFB reference would bring the error back towards 2 mV. This was not tried here.
