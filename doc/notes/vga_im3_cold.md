# VGA IM3 at -40 C

The constant-gm bias lowers the tail current by about 32 % from 27 C to -40 C at ss (150 uA a side with mt_bias), while gm stays near constant. The input pair's linear range scales with I/gm, so IM3 at 16 dB is worst at -40 C, not at 85 C where headroom is worst. Three unit sizes were run, each with its degeneration refitted to within 0.01 dB at tt and all figures taken with mt_bias as the reference.

| attempt | input unit | load | IM3 ss -40 C | noise ss 85 C | noise tt |
|---|---|---|---|---|---|
| 1 | W=24 L=0.5 | 2.9 kOhm | -44.1 dBc | 6.73 nV/rtHz | 5.67 nV/rtHz |
| 2 | W=20 L=0.65 | 3.1 kOhm | -45.5 dBc | 7.23 nV/rtHz | 6.09 nV/rtHz |
| 3 | W=16 L=0.8 | 3.3 kOhm | -46.4 dBc | 7.52 nV/rtHz | 6.36 nV/rtHz |

Attempt 1 fails the -45 dBc limit. Its noise figure at ss 85 C was taken with a PTAT bias stand-in, the others with mt_bias. Each step toward stronger inversion buys about 1 dB of IM3 for about 0.3 nV/rtHz of noise, because gm falls and the degeneration at 16 dB grows. Attempt 3 is the design. It leaves 1.4 dB on IM3 and 0.48 nV/rtHz on noise before extraction, the injection path and the DAC noise. The tails are the largest noise term (see the note on VGA tail noise), so cutting their noise is the way to buy back degeneration and IM3.

In the whole channel this sizing read -44.7 dBc at ss -40 C (im3 bench), short of the limit. The sizing was kept, and the tails, the load and the degeneration were changed next (see the note on VGA tail degeneration), which brought the channel to -47.6 dBc.
