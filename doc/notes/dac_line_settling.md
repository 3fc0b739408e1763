# Settling of the DAC lines after power-up (R35)

mt_ctrl trims the five gain codes in order, so the 16 dB search starts about 76 µs after the supply is up when rst_n rises at its 50 µs minimum. The DAC lines have no precharge, because neither mt_vga_bias nor mt_dac sees rst_n, so they must settle within that time on their own. vdac charges Cfd (40 pF) from the 4 µA of Mpdac and then settles through Rfd. vdacp can only start once vdac gives the feeder Mfd its current, and its 40 pF to vdd is discharged by the 3.8 µA of Mfd before it settles through Rfp. Both lines are slew-limited for the first 20 to 30 µs.

The settling was simulated with a scratch testbench of mt_bias, mt_vga_bias and mt_dac from the schematics of commit bafd735, outside the project's testbenches. The supply ramps from 0 V to its value in 10 µs with every node at 0 V, the DAC is at full magnitude throughout, and the outputs are held at vdd less the load drop of that temperature. The differential output current at 76 µs after the ramp is compared with its value at 400 µs, in steps of 1/31 of the full scale. The limit is a quarter step.

| corner | temperature | supply | full scale (µA) | error at 50 µs (steps) | error at 76 µs (steps) |
|---|---|---|---|---|---|
| tt | -40 C | 1.62 V | 60.6 | 0.36 | 0.004 |
| tt | -40 C | 1.98 V | 66.9 | 0.22 | 0.002 |
| tt | 85 C | 1.62 V | 52.5 | 0.51 | 0.012 |
| tt | 85 C | 1.98 V | 56.9 | 0.36 | 0.009 |
| ss | -40 C | 1.62 V | 54.2 | 2.34 | 0.046 |
| ss | -40 C | 1.98 V | 60.2 | 1.45 | 0.029 |
| ss | 85 C | 1.62 V | 47.0 | 2.28 | 0.096 |
| ss | 85 C | 1.98 V | 51.2 | 1.67 | 0.069 |
| ff | -40 C | 1.62 V | 69.4 | 0.032 | 0.0001 |
| ff | -40 C | 1.98 V | 76.1 | 0.019 | 0.0001 |
| ff | 85 C | 1.62 V | 60.4 | 0.070 | 0.0007 |
| ff | 85 C | 1.98 V | 65.2 | 0.049 | 0.0005 |

Every error is short of the final current, so a search that started early would under-correct. The worst case, ss at 85 C and 1.62 V, keeps a margin of about 2.6 to the quarter step. The same source line at 100 kΩ left 0.175 of a step there, and a lower pole on vdac for noise (R25) would cost the margin first. A lower pole needs a precharge of both lines while rst_n is low, which needs a reset pin on mt_vga_bias.

The committed record of a whole trim from power-up belongs to the trim testbench and was not made here.
