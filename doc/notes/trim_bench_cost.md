# Trim testbench run time

The trim_offset row runs the trim testbench 60 times (10 mismatch samples at tt, ss and ff for each sign of the 15 mV input offset), each one transient of the whole channel with mt_ctrl in d_cosim. One run took 133 to 164 CPU seconds at commit 1ac3644 (`signoff sim signoff/mastertrim.toml trim --corner C --samples 0 --at vos_in_mv=V -j 1`, on a machine shared with other simulations).

The run started from the channel's operating point and held rst_n low for 50 µs, the time the filtered bias lines need after a supply ramp, with the clock running from 0.5 µs. From an operating point that wait is not needed. At the operating point the d_cosim outputs are 0 V, so the channel sits at gain code 0 with the servo running, and at the first time step it jumps to the reset state. A run of the old deck that saved the bias lines and the servo nets shows how long that jump takes to settle. The table below gives each net's distance from its value at 45 to 49.5 µs (tt and ss, +15 mV, commit 1ac3644).

| net | tt, 5 µs | tt, 10 µs | ss, 5 µs | ss, 10 µs |
|---|---|---|---|---|
| output offset (outp - outn) | 14 µV | 2.3 µV | 16 µV | 3.7 µV |
| vdac | 0.1 µV | 0.1 µV | below 0.1 µV | below 0.1 µV |
| vbn | 1.0 µV | 0.2 µV | 0.7 µV | 0.2 µV |
| vtail | 1.2 µV | 0.2 µV | 4.0 µV | 0.1 µV |
| injection gates' common mode | 0.16 mV | 0.026 mV | 0.16 mV | 0.034 mV |

The injection gates' common mode is the slowest net, with a time constant near 3 µs, and it moves the output by microvolts. One DAC step is about 6.3 mV at the output. rst_n is now released 10 µs after the operating point, and the clock starts half a period before the release, on the same phase as before. mt_ctrl holds its outputs asynchronously while rst_n is low, so it needs no clock edge until then. The trim from a supply ramp from zero, which the 50 µs serve, is kept as its own record (benches/trim_power_up.sp, `make trim-power-up`).

With the 10 µs release and the old 20 ns step cap, 5614 of the 7164 time points of a run at tt fell in the 30 search cycles, most of them within 10 ns of a clock edge or a strobe, and the cap set the steps of most of the rest. The cap is now 50 ns, which cut the time points to 5716 with the same figures to 0.0002 mV. A 100 ns cap gave 5253.

The table below gives both decks without mismatch (old deck at commit 1ac3644, new deck at commit d6a8f29, same command).

| corner | input offset | code, old / new | offset after trim, old / new (mV) | kick on vdac, old / new (mV) | CPU, old / new (s) |
|---|---|---|---|---|---|
| tt | +15 mV | 46 / 46 | 3.9091 / 3.9091 | 0.4909 / 0.4909 | 162 / 104 |
| tt | -15 mV | 16 / 16 | 2.4448 / 2.4448 | 0.3604 / 0.3605 | 164 / 89 |
| ss | +15 mV | 46 / 46 | 4.5199 / 4.5200 | 0.3395 / 0.3384 | 133 / 88 |
| ss | -15 mV | 16 / 16 | 1.7540 / 1.7542 | 0.2760 / 0.2766 | 145 / 99 |
| ff | +15 mV | 46 / 46 | 4.7288 / 4.7288 | 0.6330 / 0.6328 | 142 / 92 |
| ff | -15 mV | 16 / 16 | 1.5924 / 1.5925 | 0.4540 / 0.4541 | 154 / 94 |

offset_before_mv moved by up to 9 µV, because its window now lies 5 to 9.5 µs after the jump.

The same holds on mismatch samples 1 and 2 of each corner and sign (`signoff sim signoff/mastertrim.toml trim --corner C --samples 2 -j 1`, same commits), as the table below gives.

| corner | input offset | sample | code, old / new | offset after trim, old / new (mV) |
|---|---|---|---|---|
| tt | +15 mV | 1 | 44 / 44 | 4.27202 / 4.27203 |
| tt | +15 mV | 2 | 46 / 46 | 2.96480 / 2.96478 |
| tt | -15 mV | 1 | 13 / 13 | 4.99297 / 4.99297 |
| tt | -15 mV | 2 | 16 / 16 | 1.00004 / 1.00000 |
| ss | +15 mV | 1 | 45 / 45 | 0.41613 / 0.41609 |
| ss | +15 mV | 2 | 46 / 46 | 3.33691 / 3.33704 |
| ss | -15 mV | 1 | 14 / 14 | 1.22937 / 1.22937 |
| ss | -15 mV | 2 | 15 / 15 | 4.24156 / 4.24147 |
| ff | +15 mV | 1 | 44 / 44 | 3.32288 / 3.32287 |
| ff | +15 mV | 2 | 46 / 46 | 4.25124 / 4.25127 |
| ff | -15 mV | 1 | 13 / 13 | 2.59704 / 2.59706 |
| ff | -15 mV | 2 | 16 / 16 | 0.83997 / 0.83992 |

These four runs a corner took 129, 152 and 144 CPU seconds a run with the old deck at tt, ss and ff, and 84, 91 and 96 s with the new one.
