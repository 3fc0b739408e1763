# VGA tail reference over corners (R11)

IM3 read -34.1 dBc at ff, 1.62 V and 85 C against the -45 dBc limit (`signoff sim signoff/mastertrim.toml im3 --corner ff --at vdd=1.62 --at temp=85`, commit 62b07b7). The tails were a copy of the constant-gm reference, whose current goes as 1/(µ·R²), so the load drop I·RL rose with temperature and with low resistors. The output common mode fell to 0.64 V there and each output's two-tone swing drove the input pair into triode at the trough.

## 1 Reference

The tail replica in mt_vga_bias is now fed by the sum of two currents, both taken from the beta multiplier.

| share at tt | source | I·RL goes as | temperature slope |
|---|---|---|---|
| 2.1 µA | Vgs of M1 (nfet_01v8, 1.1 µA from the beta multiplier) forced across R2 by the follower M2 | Vgs of M1, no resistor term | falls about 0.6 mV/K |
| 2.3 µA | copy of the beta multiplier current (Mpx from pd) | 1/(µ·R) | rises |

R2 is res_high_po like the loads and the tail resistors, so the first share cancels the resistor corner in I·RL. The second share gives back the rise with temperature that noise needs at 85 C, and at about half of the total it still leaves the input pair its headroom at 1.62 V and 85 C. The replica is mirrored 50 times into each tail as before, 219 µA a side at tt. The p-side devices of the reference are pfet_01v8_lvt, because pfet_01v8 needs about 1.3 V of Vsg and left M2 in triode at 1.62 V and -40 C. Cc (0.5 pF) sets the dominant pole of the M1 and M2 loop, whose second pole lies at vx. A step of 0.3 µA into vx moves it by 5 mV and settles without ringing at tt, ss and ff (exploratory transient of mt_bias with mt_vga_bias). The DAC line of the note on DAC trial kicks hangs on the same Vgs/R branch.

The tails moved to L=1 (Vdsat near 0.1 V) and their resistors to 7.2 µm (80 mV at tt), and the replica device Mr and its ten resistor units followed so that the ratio stays 50. Before this the tails kept 0.03 to 0.12 V above saturation.

## 2 Operating point

The table gives the operating point of the whole channel at 16 dB with the integrator in reset, the DAC at zero magnitude and mt_comp's latch set, from an exploratory deck built on benches/channel_fixture.spice, benches/static_control.spice and benches/channel_nodeset.spice (since merged into the fixture) at each corner (2026-12-20). The margins are Vds less Vdsat of one tail and of one input unit at rest.

| case | out CM (V) | tail (µA a side) | tail margin (V) | input margin (V) | gm a side (mS) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 1.017 | 219 | 0.137 | 0.615 | 3.99 |
| tt, 1.62 V, 85 C | 0.799 | 223 | 0.140 | 0.356 | 3.64 |
| tt, res high, 1.8 V, 27 C | 1.047 | 185 | 0.154 | 0.641 | 3.48 |
| tt, res low, 1.8 V, 27 C | 0.969 | 272 | 0.112 | 0.571 | 4.75 |
| ss, 1.62 V, -40 C | 0.951 | 170 | 0.131 | 0.616 | 3.72 |
| ss, 1.98 V, -40 C | 1.248 | 186 | 0.121 | 0.913 | 3.98 |
| ss, 1.62 V, 85 C | 0.824 | 191 | 0.136 | 0.397 | 3.19 |
| ss, 1.98 V, 85 C | 1.128 | 204 | 0.127 | 0.701 | 3.36 |
| ff, 1.62 V, -40 C | 0.920 | 234 | 0.145 | 0.553 | 4.88 |
| ff, 1.98 V, -40 C | 1.220 | 254 | 0.136 | 0.852 | 5.18 |
| ff, 1.62 V, 85 C | 0.755 | 273 | 0.135 | 0.296 | 4.29 |
| ff, 1.98 V, 85 C | 1.056 | 291 | 0.125 | 0.598 | 4.51 |

The load drop stays within 0.67 to 0.87 V at 1.62 V, where the first reference gave 0.59 to 0.98 V, and rises by up to 60 mV at 1.98 V through the channel-length modulation of the reference mirrors. The tails keep at least 0.11 V above saturation. The input units keep 0.30 V at rest at ff, 1.62 V and 85 C, so 0.10 V at the trough of a 0.2 V swing, and more everywhere else.

## 3 Figures

The figures below come from `signoff sim signoff/mastertrim.toml BENCH --corner C` on the schematic with estimated wire loads (2026-12-20). The first column repeats the full sign-off run of commit 6d704a3 (Mastertrim, section 2) and the R11 case of commit 62b07b7.

| figure | limit | before | now | worst case now |
|---|---|---|---|---|
| IM3 at 1.62 and 1.98 V and at -40 and 85 C | ≤ -45 dBc | -34.1 dBc | -48.0 dBc | ff, 1.62 V, 85 C |
| IM3 at the corners | ≤ -45 dBc | -47.6 dBc | -50.5 dBc | ss |
| noise at 1 MHz, 16 dB, -40 and 85 C | ≤ 8 nV/√Hz | 7.19 nV/√Hz | 7.59 nV/√Hz | ss, 85 C |
| noise at typical (stretch) | ≤ 6 nV/√Hz | 6.05 nV/√Hz | 6.34 nV/√Hz | tt |
| upper -3 dB frequency | ≥ 3 MHz | 13.9 MHz | 13.9 MHz | ss, 85 C |
| high-pass corner | 1.5 to 6 kHz | 2.39 to 4.15 kHz | 2.33 to 4.29 kHz | ss 85 C, ff -40 C |
| gain error at typical | ≤ 0.5 dB | 0.06 dB | 0.09 dB | tt |
| gain error at the corners | ≤ 1.5 dB | 0.91 dB | 0.20 dB | ff |
| supply current, trimmed against 15 mV | ≤ 600 µA | 558.6 µA | 558.1 µA | tt |
| DAC range at the input | ≥ 25 mV | 30.6 mV | 30.4 mV | ss |
| OTA, CMFB and servo phase margins | ≥ 60°, 45°, 60° | 92.9°, 64.5°, 80.9° | 92.9°, 64.5°, 81.2° | ss, ss, tt |
| bias reference after start-up | ≥ 5 µA | 6.60 µA | 6.60 µA | ss |

With the DAC at full magnitude the supply current at tt is estimated at 589 µA, the trimmed 558.1 µA of the tone bench plus the 16 units that the trimmed code leaves off (1.9 µA each). That is within the 600 µA limit but 4 µA above the 585 µA aimed at for the extracted core.

The noise rises at ss and 85 C because the tails carry less current with high resistors, which is the price of holding I·RL. It stays 0.47 nV/√Hz under the limit before extraction. The typical noise misses the 6 nV/√Hz stretch row by more than before, since the L=1 tails add noise and the DAC carries the trimmed current on a line of its own.
