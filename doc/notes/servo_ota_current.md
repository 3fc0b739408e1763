# Servo OTA output stage current

The second stage of mt_ota ran at 15 µA a side, and its margins were large (ota_pm_deg 92.8° at worst, servo_pm_deg 87°). Its current can go to the VGA tails instead, so the output sinks M7 and M8 now carry 10 µA a side (W=4 instead of 6). That frees 10 µA in the second stage and 11.9 µA of supply current at tt.

Halving the sinks alone (W=3, 7.5 µA) dropped ota_pm_deg at tt from 93.1° to 55.9°, because 1/gm of M5 rose to about the nulling resistor's 6 kΩ and the compensation zero moved towards the right half-plane. Doubling the nulling resistor brought it back to 97.5°, but the injection gates' common-mode error at ff, 85 C rose from 1.51 to 1.86 mV, close to the 2 mV below which the CMFB error is held. Those trials edited the built netlist in copies of the loops and ac runs of commit bafd735 and ran ngspice alone. The committed step is the smaller one, with the nulling resistors at 9 kΩ (L=9) so that they stay above 1/gm of M5.

The table gives the loop figures of the committed step at each corner (`signoff sim signoff/mastertrim.toml loops --corner C` and `signoff sim signoff/mastertrim.toml ac --corner C --samples 0`), the worst over the corner's supply and temperature ends where the testbench runs them, with the figures of commit bafd735 in brackets.

| corner | ota_pm_deg | cmfb_pm_deg | servo_pm_deg | ota_tail_margin_v | hp_khz at -40 / 85 C | inj_cm_error_mv |
|---|---|---|---|---|---|---|
| tt | 92.96 (91.92) | 63.25 (63.17) | 86.87 (86.88) | 0.325 (0.324) | 3.00 / 2.71 (3.00 / 2.71) | 1.02 (0.98) |
| ss | 92.97 (92.91) | 63.88 (64.06) | 86.89 (86.90) | 0.339 (0.338) | 2.36 / 2.12 (2.36 / 2.12) | 0.76 (0.74) |
| ff | 92.54 (90.41) | 62.36 (62.04) | 86.93 (86.93) | 0.292 (0.291) | 3.94 / 3.60 (3.94 / 3.59) | 1.69 (1.51) |

The supply current at tt falls from 520.3 to 508.5 µA trimmed against 15 mV and from 536.5 to 524.6 µA at full DAC magnitude (`signoff sim signoff/mastertrim.toml tone --corner tt`). The noise at tt is unchanged at 6.074 nV/√Hz (`signoff sim signoff/mastertrim.toml noise --corner tt`).
