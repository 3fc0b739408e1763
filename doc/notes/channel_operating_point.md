# Operating points of the channel benches (R18)

At ss, 1.98 V and -40 C the operating point of trim_range at full magnitude failed Newton, dynamic and true gmin stepping and source stepping, and ngspice fell back to a transient operating point, which the bench then read (`signoff sim signoff/mastertrim.toml trim_range --corner ss --at vdd=1.98 --at temp=-40`, run log, 2026-12-19). Every other operating point of the channel also needed gmin stepping, at tt too. Two things made Newton fail. The servo's OTA and CMFB form a high-gain loop whose nodes start far from their solution, and the SR latch of mt_comp is bistable with its strobe low, so the solver found its metastable point (cmp_p and cmp_n both near 0.84 V at tt).

benches/channel_nodeset.spice now gives a starting point for the nets of mt_bias, mt_vga_bias, the VGA sources and tails, the servo and mt_comp, taken from the typical solution and written against vdd where a net rides on the supply. It starts the SR latch set (cmp_p high). It also raises the DC iteration limit (itl1) to 2000, which the cold corners need. trim_range and trim include it and add the levels of the buffered control nets that each bench applies. startup runs from initial conditions and has no operating point.

The table gives the convergence aids that ngspice logged, counted over every run log of a bench.

| bench | corners | gmin stepping | source stepping | transient operating point |
|---|---|---|---|---|
| trim_range | tt, ss, ff | 0 | 0 | 0 |
| trim_range | ss 1.62 V 85 C, ff 1.62 V 85 C, tt with res and cap apart | 0 | 0 | 0 |
| trim_range | ff, 1.98 V, -40 C | 8 | 4 | 0 |
| trim_range | ss, 1.98 V, -40 C | 4 | 1 | 1 |
| trim | tt and ff, +15 and -15 mV | 0 | 0 | 0 |
| trim | ss, +15 and -15 mV | 1 (dynamic, completed) | 0 | 0 |

The locked corners come from `signoff sim signoff/mastertrim.toml BENCH --corner C` and the crossings from `make crossings` (2026-12-20). Before the change every operating point of trim_range needed gmin stepping, at tt too. The starting points do not yet hold at cold with the high supply, where one operating point of trim_range at ss still falls back to a transient solution, so R18 stays open at the two cold crossings with 1.98 V. A DC sweep of the five magnitude pins from zero to full magnitude was tried in place of the fresh operating point. At ss, 1.98 V and -40 C every step of it then needed source stepping and ten steps fell back to a transient solution, so the sweep was dropped and the cause at cold with the high supply is still to be found. A shunt conductance on every node (rshunt) did not help either.

A metastable latch also costs current. With cmp_p and cmp_n at mid-rail the latch and its output buffer conduct from vdd to vss, so an operating point of the channel at tt reads 580.3 µA without the starting points and 537.9 µA with the latch set (exploratory operating-point deck, 16 dB, DAC at zero magnitude, 2026-12-20). Supply currents taken from an operating point must therefore come from a set latch. The supply row itself is taken from the tone bench's transient.

Later, benches/channel_nodeset.spice was merged into the channel fixture, and trim_range turned its fallback off. With a 1 TΩ shunt on every node, trim_range then found every operating point at each corner and crossing. The note on the operating point of one ac mismatch sample gives those runs.
