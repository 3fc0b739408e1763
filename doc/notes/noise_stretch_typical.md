# Noise stretch at typical

The stretch row asks for 6 nV/√Hz at 1 MHz at tt. The signed-off channel read 6.40 nV/√Hz in the CI run of commit 3fbd43d. The plan review's budget at tt put the input pair at 35 to 38 % of the noise power, the degeneration network near 26 %, and the DAC and the tail devices near 12 % each, about half of each of those flicker. Each step below was judged by the noise testbench at tt, trimmed against 15 mV (`signoff sim signoff/mastertrim.toml noise --corner tt`), and kept only if every binding row still held.

| step | change | commit | noise at tt (nV/√Hz) | what moved |
|---|---|---|---|---|
| 0 | signed-off channel | 3fbd43d | 6.40 | |
| 1 | push-pull DAC of nfet_01v8_lvt W=1 L=16 sinks and pfet_01v8_lvt W=3 L=6 sources, reference diode of four sink units | e1a9ad4 | 6.08 (`--schematic`, at the merge 552d8fd) | DAC share from 4.86 to 0.93 nV²/Hz (see the note on the push-pull DAC) |
| 2 | source line filtered through 75 kΩ into 40 pF, injection filter at 167 kΩ and 16 pF | bafd735 | 6.074 | band noise only (see the note on band noise); the same figure at tt as step 3, which the note on the servo OTA current gives as unchanged |
| 3 | servo OTA output stage at 10 µA a side, 9 kΩ nulling | efc8cf4 | 6.074 | about 12 µA of supply current freed for the VGA tails, noise unchanged (see the note on the servo OTA current) |
| 4 | VGA tails of 50 fingers W=12 L=1.5 (4.5 times the gate area), 7 % more tail current, loads and degeneration cut and refitted, input and injection units W=17 | 1b41949 | 5.55 | VGA share from 35.6 to 29.6 nV²/Hz (see the note on VGA headroom at the input ends) |
| 5 | steps 2 to 4 merged | 1e6c14f | 5.54 (`--schematic`) | |

Step 1 took the DAC's flicker out of the band. Step 4 did most of the rest: the tails' flicker fell with their area, and lower loads with more tail current lowered gm·RL, so the degeneration needed for the same gain is smaller and adds less noise. The review's other proposals were not needed for the row: a smaller injection unit with the integrating capacitor halved would have moved the servo's corner and its filter and cost a refit of the model, and more tail degeneration was not taken because the tails' margin at ss, -40 C with the input at 0.85 V binds instead (0.107 V against 0.1 V).

The row is met. Its figure in the final CI run is given in the plan review record, section 3.
