# Cost of the im3 testbench

The im3 testbench levels each tone to 400 mVppd at the output in two transient passes of 15 µs. Both passes ran with a 1 ns ceiling on the time step, which set the step everywhere, so a single run at tt took 181 CPU seconds on an idle core and 231 on a loaded machine, and single cold crossings took 7 to 11 CPU minutes. Of those 181 s, the DAC search and the two small-signal runs took about 4 s and the two transients the rest.

Two changes cut the cost. The step ceiling is now 10 ns, which still puts 70 steps in a period of the highest product (1.4 MHz). The first pass only measures the two tone levels, so it stops at 10 µs, and its window of 5 to 10 µs still holds whole periods of both tones and of every product. The settling time before each window stays at 5 µs, because a run with 2 µs moved IM2 by 0.4 dB.

The table gives the figures at tt before and after (`signoff sim signoff/mastertrim.toml im3 --corner tt --at vdd=1.8 --at temp=27`, CPU time of the whole command by /usr/bin/time, on a machine shared with other simulations).

| figure | commit 5b72c11, 1 ns | commit d91067f, 10 ns |
|---|---|---|
| im3_dbc | -51.452 dBc | -51.461 dBc |
| im2_dbc | -45.863 dBc | -45.863 dBc |
| tone_vppd | 0.4000, 0.4000 | 0.4000, 0.4000 |
| compression_db | 0.070 dB | 0.074 dB |
| CPU time | 231 s | 29 s |

A 4 ns ceiling gave -51.458 dBc at 70 s and a 10 ns ceiling -51.461 dBc at 35 s, both in exploratory runs of the same deck. At ss, 1.98 V, -40 C the two decks read -50.600 and -50.591 dBc.

The same runs settled where the VGA tails' margin is taken from. The loops testbench and the im3 testbench both print 0.15085 V at tt and 0.13428 V at ss, 1.98 V, -40 C (loops at commit 5b72c11, im3 at commit d91067f), because both find the same operating point with the servo closed. The row vga_tail_margin therefore reads the im3 testbench at the twelve supply and temperature ends where im3_supply_temperature_ends runs already, and the loops testbench runs only at the three corners.
