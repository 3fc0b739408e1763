# VGA tail degeneration

Each split tail now stands on its own res_high_po resistor of about 0.1 V at tt and is biased from a local degenerated reference. Two nfet_01v8 W=4 L=2 in series on vbn draw 4.4 uA through a pfet_01v8 diode, a 1:1 pfet mirror feeds it into one tail finger (W=4 L=2) over ten resistor units in series, and each tail has 50 such fingers over five units in parallel, so the ratio is 50 by construction at every corner. The tail gate is filtered by 200 kOhm and 4 pF (see the note on the VGA tail reference filter). Every figure below is from the project benches on the whole channel with the schematic netlists and estimated wire loads, the degeneration refitted each time to within 0.01 dB of the targets at tt.

The attempts are compared in the table below (im3 bench at ss and its 85 C end, noise bench at ss 85 C and tt 27 C).

| attempt | change | IM3 ss -40 C | IM3 ss 85 C | noise ss 85 C | noise tt |
|---|---|---|---|---|---|
| start | tails on vbn, 3.27 kOhm load | -44.7 dBc | | 7.78 nV/rtHz | 6.59 nV/rtHz |
| 1 | degenerated tails, 208 uA a side, 3.27 kOhm | -44.9 dBc | -51.0 dBc | 6.81 nV/rtHz | |
| 2 | as 1 with a 3.66 kOhm load | -47.3 dBc | -50.7 dBc | 7.25 nV/rtHz | 6.09 nV/rtHz |
| 3 | 217 uA a side and a 3.57 kOhm load | -47.6 dBc | -50.4 dBc | 7.19 nV/rtHz | 6.05 nV/rtHz |

Attempt 1 cut the tail share of the noise at ss 85 C from about 30 % to 13 % but left IM3 where it was. At a fixed gain, the distortion of the degenerated pair follows the load drop I·RL nearly as its cube in a hand analysis, whatever the split between gm and degeneration, while the input-referred noise follows RL/A through the degeneration that the gain then needs. Attempt 2 spent the noise margin on the load. Attempt 3 raised the tails to the 445 uA budget of the VGA (443 uA at tt with the reference), which buys IM3 without noise. With the 3.66 kOhm load it read -48.2 dBc and 7.29 nV/rtHz, so the load was trimmed back to 3.57 kOhm to keep noise margin. Attempt 3 is the design.

The price is headroom. At ss 85 C the input units keep 0.15 V of Vds above Vdsat at the negative peak of a 0.2 V swing, and at ff 85 C the tail devices keep only 0.04 V of Vds above Vdsat (operating point of the whole channel, ss and ff at 85 C).

The tails later moved to L=1 over 7.2 um resistor units (80 mV at tt), fed from a new tail reference that holds I·RL over the corners (see the note on the VGA tail reference over corners).
