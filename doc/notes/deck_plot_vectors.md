# Control-block vectors and new plots

The static DAC search first kept its trial code, sign and magnitude as vectors. Each `op` opens a new plot, and a vector made with `let` belongs to the plot that was current, so the read-back after the operating point found no magnitude and every channel testbench stopped with "RHS invalid" errors (ac testbench, tt). Values that must outlive an analysis are now kept as variables (`set name = "$&vector"`), and the per-bit pin levels as a list variable. The same rule applies to the injection levels of the im3 testbench and the plot names that the loops testbench combines (`{$voltage_run}.tv`).

ngspice's `meas` does not work on a noise analysis, and a one-point noise analysis gives scalars that cannot be indexed. The noise testbench therefore runs one frequency, 1 MHz, and reads the scalar directly.
