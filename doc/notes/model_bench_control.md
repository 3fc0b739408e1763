# Control-language traps in the model testbench

The first runs of the mt_vga block deck of the model testbench stopped with "&vhi: no such variable", then "&dac_plus_mv: no such variable" (tt). Both vectors had been made with `let` before a later `op`, and a vector belongs to the plot that was current when it was made, as the note on control-block vectors and new plots describes for the channel testbenches. The supply level is now kept as a variable (`set vhi = "$&vhi"`), and each DAC level is printed right after its own operating point.

The next run wrote no response files. `wrdata gain_g$g.txt` reads `$g.txt` as one variable name, so the file names now carry no extension (gain_g0 to gain_g4). The noise spectrum was not found either. The spectrum plot of a noise analysis is not always noise1, because the plot numbers count on from earlier noise plots in the same run. The deck now uses `setplot previous` right after `noise`, which selects the spectrum plot.
