# Crossed corners

The locked corners pair slow devices with low supply, cold and high passives, and fast devices with high supply, heat and low passives. The specification's ranges also allow the crossings below, which `make crossings` runs outside CI. Each block's shortest bench runs once at each crossing through `signoff sim` on crossings/mastertrim_crossings.toml, which includes the project's configuration and adds the two tt corners with res and cap set apart. The table of each run, with its command, every figure line, every row line and the operating-point fallbacks that ngspice logged, is written to build/crossings/table.md.

## 1 Crossings and benches

The crossings are listed below with the arguments that select them.

| crossing | arguments |
|---|---|
| ss, 1.62 V, 85 C | `--corner ss --at temp=85` |
| ff, 1.98 V, -40 C | `--corner ff --at temp=-40` |
| ff, 1.62 V, 85 C | `--corner ff --at vdd=1.62` |
| ss, 1.98 V, -40 C | `--corner ss --at vdd=1.98` |
| tt, res high, cap low | `--corner tt_rh_cl` |
| tt, res low, cap high | `--corner tt_rl_ch` |

Each block is covered by the bench below. The comparator runs its 30 mismatch samples.

| block | bench | figures read |
|---|---|---|
| mt_bias | startup | iref_ua |
| mt_vga with the channel | ac | hp_khz, bw_mhz |
| mt_vga headroom | im3 | im3_dbc |
| mt_dac | trim_range | range_mv |
| mt_ota, mt_cmfb and the servo | loops | ota_pm_deg, cmfb_pm_deg, servo_pm_deg |
| mt_comp | comparator | sigma of offset_mv |

## 2 Results

The first table is the channel of commit 62b07b7, before the VGA tail reference and the DAC line of review findings R11 and R13 (`make crossings` in a copy of that commit, 2026-12-20).

| crossing | startup | ac | im3 | trim_range | loops | comparator |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 9.48 µA | 2.39 kHz, 13.9 MHz | -50.4 dBc | 40 mV | 94°, 65.1°, 81.4° | σ 1.86 mV |
| ff, 1.98 V, -40 C | 10.2 µA | 4.15 kHz, 19 MHz | -51.4 dBc | 34.4 mV | 92.4°, 64.6°, 81.2° | no figure (11 of 30 runs gave no value) (missed: comparator_offset) |
| ff, 1.62 V, 85 C | 14.2 µA | 3.98 kHz, 19.2 MHz | -34.1 dBc (missed: im3, im3_temperature_ends) | 29.5 mV | 92.3°, 62.3°, 81.5° | σ 1.96 mV |
| ss, 1.98 V, -40 C | 6.96 µA | 2.56 kHz, 14.8 MHz | -49.4 dBc | 31.1 mV | 94.9°, 66.6°, 81.3° | σ 2.08 mV |
| tt, res high, cap low | 8.12 µA | 3.07 kHz, 14.8 MHz | -52.1 dBc | 36.4 mV | 91.7°, 64.7°, 81.3° | σ 2.04 mV |
| tt, res low, cap high | 13 µA | 3.34 kHz, 19 MHz | -55 dBc | 40.6 mV | 95°, 65.5°, 81° | σ 2.04 mV |

The second table is the channel with the new tail reference, the DAC on its own line and the operating-point starting points (`make crossings`, 2026-12-20, the commit that adds this note).

| crossing | startup | ac | im3 | trim_range | loops | comparator |
|---|---|---|---|---|---|---|
| ss, 1.62 V, 85 C | 9.48 µA | 2.33 kHz, 13.9 MHz | -51.4 dBc | 29.4 mV | 94.1°, 65.3°, 81.6° | σ 1.86 mV |
| ff, 1.98 V, -40 C | 10.2 µA | 4.29 kHz, 18.8 MHz | -53.2 dBc | 32.3 mV | 92.4°, 64.5°, 80.8° | no figure (11 of 30 runs gave no value) (missed: comparator_offset) |
| ff, 1.62 V, 85 C | 14.2 µA | 4.11 kHz, 19 MHz | -48 dBc | 28.7 mV | 92.4°, 63°, 81.7° | σ 1.96 mV |
| ss, 1.98 V, -40 C | 6.96 µA | 2.71 kHz, 14.6 MHz | -52.5 dBc | 31.8 mV | 94.9°, 66.5°, 80.8° | σ 2.08 mV |
| tt, res high, cap low | 8.12 µA | 3.26 kHz, 14.7 MHz | -52.6 dBc | 30.6 mV | 91.7°, 64.6°, 81.2° | σ 2.04 mV |
| tt, res low, cap high | 13 µA | 3.43 kHz, 18.9 MHz | -54.4 dBc | 30.9 mV | 95°, 65.6°, 81.2° | σ 2.04 mV |

## 3 Failures

Before the changes one binding row failed. IM3 at ff, 1.62 V and 85 C read -34.1 dBc against -45 dBc, because the load drop had grown with heat and low resistors until the input pair left saturation at the trough. The new tail reference holds the load drop, and the same run now reads -48.0 dBc. That case is kept as the row im3_supply_temperature_ends, which runs IM3 at 1.62 and 1.98 V and at -40 and 85 C at each corner.

Two failures remain after the changes.

| crossing | bench | failure | cause and state |
|---|---|---|---|
| ff, 1.98 V, -40 C | comparator | 11 of the 30 mismatch samples give no value, because the measure tout finds no output edge | mt_comp and the comparator bench are unchanged here, so the table before shows the same. It is left to the repair of the comparator bench. |
| ss, 1.98 V, -40 C | trim_range | one of its operating points still falls back to a transient solution, and at ff, 1.98 V, -40 C they need gmin and source stepping | the starting points of the note on operating points hold at the locked corners and at the other four crossings, but not at cold with the high supply (R18 stays open there). |

At ss, 1.98 V and -40 C the im3 and loops benches also fall back to a transient operating point once each. The range of the DAC is lowest at ff, 1.62 V and 85 C (28.7 mV against 25 mV), where it was 29.5 mV before, and the high-pass corner, bandwidth, phase margins and start-up current hold with margin at every crossing.

## 4 Checks on the merged channel

The second table was made before the drawn core of mt_vga was extracted into the channel testbenches and before the testbench repairs (trimmed im3 and loops, corners from the 1 MHz gain, the comparator's common mode). `make crossings` was not run again on the merged channel, because its comparator runs alone cost about 2 CPU hours there. The crossings that had failed were run again with `signoff sim signoff/mastertrim.toml BENCH --corner C --at ...` on 2026-12-20, as the table below gives.

| crossing | testbench | figure | commit |
|---|---|---|---|
| ss, 1.98 V, -40 C | ac | 2.30 kHz, 18.2 MHz, no transient operating point | 9235af1 |
| ss, 1.98 V, -40 C | loops | 94.6°, 66.4°, 80.7°, tails 0.124 V above saturation, no transient operating point | 9235af1 |
| ss, 1.98 V, -40 C | trim_range | 32.6 mV, no transient operating point | 9235af1 |
| ss, 1.98 V, -40 C | im3 | -52.1 dBc | 9235af1 |
| ff, 1.98 V, -40 C | comparator | sigma 2.13 mV over 30 samples, every sample measured | 9235af1 |
| ff, 1.62 V, 85 C | im3, trimmed | -47.5 dBc | 0d710ef |

The comparator's failure was in the testbench. The SR latch settled set at the operating point in spite of its nodeset, so a trial that decided high showed no edge for the delay measure. The latch state is now held with `.ic`. The supply and temperature crossings of IM3, the DAC range and the tails' margin are own rows of the sign-off, so CI runs them on every landing.

## 5 The crossings after the operating-point repair

The channel fixture later got one set of starting points and a 1 TΩ shunt on every node, and trim_range turned its transient fallback off (see the note on the operating point of one ac mismatch sample). The crossings were then run again for the testbenches that include the fixture, with `python3 tools/crossings.py --only ac im3 trim_range loops --out build/crossings` on commit 0f8853c (2026-12-20, 67 minutes of wall time). startup and comparator hold no channel fixture and were not run again; their figures are those of section 4. Each entry is the first figure line at the crossing itself. The loops entry gives the OTA, CMFB and servo phase margins and the VGA tails' margin above saturation.

| crossing | ac | im3 | trim_range | loops |
|---|---|---|---|---|
| ss, 1.62 V, 85 C | 1.95 kHz, 17.0 MHz | -50.1 dBc | 30.3 mV | 93.9°, 65.3°, 81.8°, tails 0.151 V |
| ff, 1.98 V, -40 C | 3.58 kHz, 23.2 MHz | -51.7 dBc | 32.9 mV | 92.0°, 64.4°, 80.9°, tails 0.149 V |
| ff, 1.62 V, 85 C | 3.45 kHz, 23.2 MHz | -47.5 dBc | 29.5 mV | 92.1°, 62.9°, 81.8°, tails 0.151 V |
| ss, 1.98 V, -40 C | 2.24 kHz, 18.1 MHz | -50.7 dBc | 33.6 mV | 94.7°, 66.4°, 80.8°, tails 0.134 V |
| tt, res high, cap low | 2.72 kHz, 18.1 MHz | -50.9 dBc | 31.4 mV | 91.5°, 64.6°, 81.3°, tails 0.167 V |
| tt, res low, cap high | 2.86 kHz, 23.3 MHz | -52.7 dBc | 31.7 mV | 94.8°, 65.6°, 81.3°, tails 0.128 V |

No binding row was missed at any crossing; only the stretch row of IM3 (-55 dBc) was, as it is at the locked corners. No run logged a transient operating point, and every run found all of its operating points. Gmin stepping still started in many operating points at the cold crossings: 167 times in the ac runs at ff, 1.98 V, -40 C, which include the ten mismatch samples. Source stepping started in trim_range only: 8 times at ff, 1.98 V, -40 C, and 2 and 3 times at tt with res and cap apart.

## 6 Ends of the input common mode and of the trim

The pin table allows an input common mode of 0.9 ± 0.05 V and the trim covers ±25 mV, and both move the headroom of the VGA. `make crossings` therefore also runs the im3 testbench at 1.62 V and at -40 and 85 C at each corner, with vcm_in at 0.85 and 0.95 V and vos_in_mv at +25 and -25 (`python3 tools/crossings.py --sets inputs`). The high supply was left out of this run, because it gives the input pair 0.36 V more headroom and IM3 at 1.98 V reads 1.9 dB and more below 1.62 V at each corner and temperature in the runs of im3_supply_temperature_ends. The tails' margin is the exception, since the tail mirrors carry more current at 1.98 V, so its least point was also run there.

The table gives each point before the repair (commit cacb5b3, sink-only DAC, `-j 3`) and after it (commit 1b41949, push-pull DAC and the resized VGA, `-j 2`). The output common mode and the tails' margin come from the im3 testbench's own operating point.

| point | IM3 before | IM3 after | output CM after | tails' margin before | tails' margin after |
|---|---|---|---|---|---|
| tt, -40 C, 0.85 V, -25 mV | -48.9 dBc | -48.6 dBc | 1.004 V | 0.108 V | 0.125 V |
| tt, -40 C, 0.85 V, +25 mV | -48.5 dBc | -48.3 dBc | 1.004 V | 0.108 V | 0.125 V |
| tt, -40 C, 0.95 V, -25 mV | -48.8 dBc | -48.6 dBc | 0.999 V | 0.192 V | 0.209 V |
| tt, -40 C, 0.95 V, +25 mV | -48.4 dBc | -48.3 dBc | 1.000 V | 0.193 V | 0.210 V |
| tt, 85 C, 0.85 V, -25 mV | -49.8 dBc | -50.8 dBc | 0.885 V | 0.110 V | 0.137 V |
| tt, 85 C, 0.85 V, +25 mV | -49.7 dBc | -50.6 dBc | 0.885 V | 0.110 V | 0.137 V |
| tt, 85 C, 0.95 V, -25 mV | -45.6 dBc | -49.7 dBc | 0.881 V | 0.195 V | 0.222 V |
| tt, 85 C, 0.95 V, +25 mV | -45.7 dBc | -49.5 dBc | 0.881 V | 0.195 V | 0.222 V |
| ss, -40 C, 0.85 V, -25 mV | -48.4 dBc | -48.2 dBc | 1.016 V | 0.099 V | 0.114 V |
| ss, -40 C, 0.85 V, +25 mV | -48.2 dBc | -48.0 dBc | 1.016 V | 0.099 V | 0.115 V |
| ss, -40 C, 0.95 V, -25 mV | -48.4 dBc | -48.2 dBc | 1.012 V | 0.183 V | 0.199 V |
| ss, -40 C, 0.95 V, +25 mV | -48.2 dBc | -48.0 dBc | 1.012 V | 0.183 V | 0.199 V |
| ss, 85 C, 0.85 V, -25 mV | -50.0 dBc | -50.5 dBc | 0.909 V | 0.106 V | 0.131 V |
| ss, 85 C, 0.85 V, +25 mV | -49.9 dBc | -50.3 dBc | 0.909 V | 0.107 V | 0.132 V |
| ss, 85 C, 0.95 V, -25 mV | -47.9 dBc | -49.8 dBc | 0.905 V | 0.191 V | 0.217 V |
| ss, 85 C, 0.95 V, +25 mV | -47.9 dBc | -49.7 dBc | 0.905 V | 0.191 V | 0.217 V |
| ff, -40 C, 0.85 V, -25 mV | -49.4 dBc | -49.1 dBc | 0.985 V | 0.113 V | 0.132 V |
| ff, -40 C, 0.85 V, +25 mV | -48.9 dBc | -48.7 dBc | 0.985 V | 0.113 V | 0.132 V |
| ff, -40 C, 0.95 V, -25 mV | -49.1 dBc | -49.0 dBc | 0.981 V | 0.198 V | 0.217 V |
| ff, -40 C, 0.95 V, +25 mV | -48.7 dBc | -48.6 dBc | 0.981 V | 0.198 V | 0.217 V |
| ff, 85 C, 0.85 V, -25 mV | -48.1 dBc | -51.1 dBc | 0.845 V | 0.106 V | 0.136 V |
| ff, 85 C, 0.85 V, +25 mV | -48.1 dBc | -50.8 dBc | 0.845 V | 0.107 V | 0.136 V |
| ff, 85 C, 0.95 V, -25 mV | -38.1 dBc | -48.4 dBc | 0.840 V | 0.191 V | 0.221 V |
| ff, 85 C, 0.95 V, +25 mV | -38.6 dBc | -48.2 dBc | 0.840 V | 0.191 V | 0.221 V |

Before the repair IM3 failed at 85 C with the input at 0.95 V at tt and ff (-38.1 dBc at ff), and the tails' margin failed at ss, -40 C with the input at 0.85 V (0.099 V). After it every point meets both limits. The least IM3 is -48.0 dBc at ss, -40 C, 0.95 V, +25 mV, the least at 85 C is -48.2 dBc at ff, 0.95 V, +25 mV, and the least tails' margin is 0.114 V at ss, -40 C, 0.85 V, -25 mV. The same point at 1.98 V gives 0.107 V with either sign and -50.1 dBc (`signoff sim signoff/mastertrim.toml im3 --corner ss --at vdd=1.98 --at temp=-40 --at vcm_in=0.85 --at vos_in_mv=25,-25` at commit 93e83ca), against 0.091 V at +25 mV with the push-pull DAC before the VGA resize (commit 552d8fd), which makes it the least tails' margin found.

The own rows take the points below from this table.

| row | corners | points | reason |
|---|---|---|---|
| im3_input_ends_hot | ss, ff | 1.62 V, 85 C, 0.95 V, ±25 mV | least headroom (ff), and the corner where the trimmed DAC adds most noise (ss) |
| im3_input_ends_cold | ss | 1.62 V, -40 C, 0.85 and 0.95 V, ±25 mV | least linear range, and the worst point found |
| vga_tail_margin_input_ends | ss | 1.62 and 1.98 V, -40 C, 0.85 V, ±25 mV | least tails' margin |

The combinations left out are listed below with the margin they keep over the chosen ones in the table.

| left out | reason |
|---|---|
| tt at both temperatures | IM3 at 85 C is 1.2 dB below ff, at -40 C 0.28 dB below ss, and the tails' margin 10 mV above ss |
| ff at -40 C | IM3 0.6 dB below ss at -40 C, tails' margin 17 mV above ss |
| the input at 0.85 V at 85 C | IM3 0.6 dB and more below 0.95 V at each corner, because the input pair has 50 mV more headroom |
| the input at 0.95 V for the tails' margin | 84 mV and more above 0.85 V at every point |
| 1.98 V, except the tails' margin at ss, -40 C, 0.85 V | see above |

The two failing cases of the plan review that these rows cover are inside the chosen points. IM3 at ff, 1.62 V, 85 C with +28 mV trimmed at 0.9 V, and with 15 mV trimmed at 0.95 V, each take less headroom than 0.95 V with 25 mV trimmed now that the push-pull DAC leaves the output common mode where it is (0.840 V with either sign). The noise case at ss, 85 C with the trim near full magnitude is left to the noise testbench, and the hot IM3 row runs the same corner and temperature.

The cold points cost several times the hot ones, because most of their operating points need gmin or source stepping (5 or more notes a run, none at 85 C). The three rows add four runs at 85 C and six at -40 C to CI.
