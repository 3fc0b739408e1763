# VGA tail reference filter

The first degenerated tails took their gate straight from the local diode. The reference chain runs at 4.4 uA, and its current noise reaches each tail multiplied by the finger ratio, so the tail gate carried far more noise than the tails themselves. In a trimmed channel (15 mV of input offset with the DAC on one load) the two sides are not symmetric, and this common noise reached the output. It was 11 % of the input-referred noise at 1 MHz (noise bench, tt).

The tail gate is now fed through 200 kOhm (res_high_po_0p35) with 4 pF of cap_mim_m3_1 to vss, a pole near 0.2 MHz. The reference then gives 0.1 % of the noise (noise bench, ss 85 C), and the channel noise at ss 85 C fell from 7.18 to 6.91 nV/rtHz in the same step.
