# Operating points of the channel benches (R18)

At ss, 1.98 V and -40 C the operating point of trim_range at full magnitude failed Newton, dynamic and true gmin stepping and source stepping, and ngspice fell back to a transient operating point, which the bench then read (`signoff sim signoff/mastertrim.toml trim_range --corner ss --at vdd=1.98 --at temp=-40`, run log, 2026-12-19). Every other operating point of the channel also needed gmin stepping, at tt too. Two things made Newton fail. The servo's OTA and CMFB form a high-gain loop whose nodes start far from their solution, and the SR latch of mt_comp is bistable with its strobe low, so the solver found its metastable point (cmp_p and cmp_n both near 0.84 V at tt).

benches/channel_nodeset.spice now gives a starting point for the nets of mt_bias, mt_vga_bias, the VGA sources and tails, the servo and mt_comp, taken from the typical solution and written against vdd where a net rides on the supply. It starts the SR latch set (cmp_p high). It also raises the DC iteration limit (itl1) to 2000, which the cold corners need. trim_range and trim include it and add the levels of the buffered control nets that each bench applies. startup runs from initial conditions and has no operating point.

The table gives the convergence aids that ngspice logged, counted over every run log of a bench.

| bench | corners | gmin stepping | source stepping | transient operating point |
|---|---|---|---|---|
@TABLE@

A metastable latch also costs current. With cmp_p and cmp_n at mid-rail the latch and its output buffer conduct from vdd to vss, so an operating point of the channel read about 40 µA more supply current than the same point with the latch set (585.5 against 545 µA at tt with the first reference). Operating-point figures of supply current therefore come from a set latch, and the supply row is taken from the tone bench's transient.
