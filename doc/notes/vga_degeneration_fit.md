# VGA degeneration fit

The degeneration of the plan's formula, scaled to the chosen units, gave 0.04, 3.76, 7.39, 11.04 and 14.90 dB at tt (ac deck at 1 MHz, with the real source and loads). The source nodes also carry gmb (0.15 gm) and the injection unit, and ro, the switch resistance and the 1 MOhm integrator loads shunt the gain. The array is therefore fitted from the ac deck: 1/A is taken as linear in the resistance between the sources, the targets are solved per code, and the sections are sized from the differences, counting each switch's on-resistance. Two passes land every code within 0.01 dB at tt.

The final resistance between the sources is 5250, 2982, 1651, 849 and 358 Ohm for 0 to 16 dB. The 16 dB section uses res_high_po_5p73 so that its halves (3.9 um long) are not dominated by contact resistance.

The array was refitted after the tails were degenerated and the load raised to 3.57 kOhm. The resistance between the sources is now 420 Ohm at 16 dB (see the note on VGA tail degeneration).
