# VGA headroom at the ends of the input common mode and the trim

The pin table allows an input common mode of 0.9 ± 0.05 V, and the trim covers ±25 mV of static offset. At ff, 1.62 V and 85 C the channel read -43.5 dBc of IM3 with +28 mV trimmed and -43.0 dBc with 15 mV trimmed and the input at 0.95 V, against the specification's -45 dBc (review finding R22). A higher input common mode lifts the source nodes of the input pair, and the sink-only DAC lowered both outputs by half of its correction, so the input pair ran out of drain-source voltage at the trough of the two-tone swing. At the other end, an input common mode of 0.85 V lowers the source nodes and takes the margin of the split tails.

## 1 Before the repair

The im3 testbench now takes vcm_in and vos_in_mv, and `make crossings` runs it at 1.62 V and both temperature ends of every corner with the input at 0.85 and 0.95 V and ±25 mV. That run on commit cacb5b3, before the push-pull DAC, gave the worst cases below (`python3 tools/crossings.py --sets inputs -j 3`).

| point | IM3 | output CM | tails' margin |
|---|---|---|---|
| ff, 85 C, 0.95 V, +25 mV | -38.6 dBc | 0.736 V | 0.191 V |
| ff, 85 C, 0.95 V, -25 mV | -38.1 dBc | 0.732 V | 0.191 V |
| tt, 85 C, 0.95 V, -25 mV | -45.6 dBc | 0.778 V | 0.195 V |
| ss, -40 C, 0.85 V, -25 mV | -48.4 dBc | 0.932 V | 0.0988 V |

Two rows fail there: IM3 at 85 C with the input at 0.95 V, and the tails' margin at -40 C with the input at 0.85 V.

## 2 Push-pull DAC

The push-pull DAC of branch dac (R33) feeds the opposite load with the correction it sinks, so the output common mode no longer moves with the trim. Merged at commit 552d8fd, it brought ff, 1.62 V, 85 C, 0.95 V to -47.2 dBc at +25 mV and -47.4 dBc at -25 mV, with the output common mode at 0.814 V. It left the tails' margin at ss, -40 C, 0.85 V at 0.0998 V, and the typical noise at 6.08 nV/√Hz, of which the VGA gave 35.6 nV²/Hz (noise testbench at tt with `--schematic`).

## 3 Attempts

Each step below was run on an uncommitted state between commits 552d8fd and 1b41949 with `signoff sim signoff/mastertrim.toml BENCH` at the points named. The cold point is ss, 1.62 V, -40 C, 0.85 V, +25 mV, the hot point ff, 1.62 V, 85 C, 0.95 V, +25 mV, and the VGA noise is its share at tt in nV²/Hz. Steps 1 and 2 ran with `--schematic`, the others with the drawn core extracted.

| step | change | tails' margin cold | IM3 hot | IM3 cold | VGA noise | gain error tt |
|---|---|---|---|---|---|---|
| 0 | merged channel | 0.0998 V | -47.2 dBc | -48.0 dBc | 35.6 | |
| 1 | tails W=600 L=2 (50 fingers), Mr W=12 L=2 | 0.108 V | -46.8 dBc | -48.5 dBc | 33.6 | |
| 2 | as 1 with L=1.5 | 0.112 V | -46.8 dBc | -48.5 dBc | 33.7 | |
| 3 | as 2 with 7 % more tail current from Mpm, loads, tail resistors and degeneration 7 % lower, input units W=17 | 0.108 V | -47.0 dBc | -48.9 dBc | 31.9 | 0.19 dB |
| 4 | as 3 with loads 4 % lower, tail resistors of 6.0 um, degeneration 8 % lower | 0.115 V | -48.3 dBc | -48.1 dBc | 30.9 | 0.24 dB |
| 5 | as 4 with the degeneration refitted at tt | 0.115 V | -48.2 dBc | -48.0 dBc | 29.6 | 0.04 dB |

The tails' Vdsat sets their margin once the input common mode is low, so wider tails of longer fingers help twice: the Vdsat falls from 96 to 78 mV at tt (202 and 219 µA a side) and the flicker of the tails falls with 4.5 times the gate area. The current that the push-pull DAC saves at full scale (about 30 µA) went into the tails through the Vgs/R mirror Mpm alone, because that share falls with temperature and so adds least to the hot load drop. The loads were cut by the same 7 %, so I·RL held, and by 4 % more in step 4. That lowers gm·RL, so less degeneration is needed for the same gain, which lowers its noise, and it buys 1.3 dB of hot IM3 for 0.8 dB of cold IM3, which balances the two. The tail resistors were cut to 73 mV at tt to give the cold point its margin. Step 5 is the design (commit 1b41949).

With `--schematic` the DAC search of step 3 failed to find an operating point at ss, 1.98 V, -40 C (gmin and source stepping both failed on the fifth trial). The schematic netlist that `--schematic` takes for mt_vga has no junction areas, and the same point converged with the drawn core extracted, so the later steps were run extracted.

## 4 Result

The channel of commit 1b41949 meets every row that the testbenches tone, ac, noise, im3, trim_range and loops judge, at every corner and at the rows' supply and temperature points (`signoff sim signoff/mastertrim.toml tone ac noise im3 trim_range loops --samples 0 -j 3` on the same state). The figures that moved are given below.

| figure | merged channel | now |
|---|---|---|
| noise at tt | 6.08 nV/√Hz (`--schematic`) | 5.55 nV/√Hz |
| VGA share of the noise at tt | 35.6 nV²/Hz | 29.6 nV²/Hz |
| noise at ss, 85 C | | 6.77 nV/√Hz |
| gain error at tt | | 0.04 dB |
| supply current at tt, trimmed and at full DAC magnitude | | 554.9 and 569.2 µA |
| tails' margin, existing row (worst of twelve points) | 0.135 V | 0.151 V |
| IM3 at the supply and temperature ends (worst of twelve) | | -48.4 dBc |
| DAC range at ff, 1.62 V, 85 C | 29.0 mV (estimate) | 26.3 mV |
| mt_vga alone, noise at ss, 85 C | 7.29 nV/√Hz | 6.72 nV/√Hz |

After the later work on the DAC lines and the servo filter was merged (commit 1e6c14f), `signoff sim signoff/mastertrim.toml im3 -j 3` and the same six testbenches met every row again, including the new rows on the input ends and the noise rows at ±25 mV. The noise at tt read 5.54 nV/√Hz with a VGA share of 29.6 nV²/Hz (`--schematic`), and the supply current at tt 556.8 and 571.1 µA.

The DAC range follows RL/A, so the 10 % lower loads cost it 10 %. It still meets the 25 mV limit at every point of trim_range_supply_temperature_ends, with the least margin at ff, 1.62 V, 85 C. A DAC full scale 5 % higher would restore the range at about 1 µA of supply at full magnitude.
