# Comparator latch thresholds at 1.62 V

With pfet_01v8 in the cross-coupled pair, a mismatch sample at ss, -40 C stopped 4 mV from its trip point with both latch nodes parked near 0.63 V for more than 12 ns, and the SR latch showed both outputs high. At 1 µA a pfet_01v8 of W=3 L=0.5 needs 1.12 V and an nfet_01v8 0.67 V at ss, -40 C, which together exceed the 1.62 V supply, so the latch regenerates only by subthreshold current. The latch pfets are now pfet_01v8_lvt (0.64 V at the same point), and all 30 samples at ss decide within 4.5 ns of the clock edge (comparator bench, ss, mismatch seeds 1 to 30).
