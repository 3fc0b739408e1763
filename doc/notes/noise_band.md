# Noise over the band and at the ends of the trim range (R21, R25, R34)

The noise testbench now sweeps 10 kHz to 1.92 MHz on a linear grid of 10 kHz, which holds 1 MHz exactly, and prints vn_band_uv, the input noise integrated over the sweep by ngspice. It takes the input offset as vos_in_mv (15 mV by default). Two own rows read the same two runs a corner at 85 C with 25 mV of either sign trimmed: noise_trim_ends (vn_1mhz_nv, at most 8 nV/√Hz) and noise_band (vn_band_uv, at most 11.1 µV).

## Where the noise comes from

At 1 MHz the DAC was flicker-limited. Its share at tt with 15 mV trimmed fell from 4.86 to 0.93 nV²/Hz with the push-pull units (nfet_01v8_lvt W=1 L=16 and pfet_01v8_lvt W=3 L=6), and at ss, 85 C from 6.33 to 1.40 nV²/Hz. The reference diode Mdd now gives less than 0.01 nV²/Hz.

Over the band the white noise of the VGA dominates. A scratch copy of the noise run with the contributors swept over the band and integrated device by device gave, at ss, 85 C with -25 mV trimmed (commit e1a9ad4), 140.7 µV² in all against 123.2 µV² for the limit. The blocks shared it as follows.

| block | at 15 mV (µV²) | at -25 mV (µV²) |
|---|---|---|
| mt_vga | 106.7 | 107.1 |
| mt_vga_bias | 5.3 | 15.9 |
| mt_bias | 2.2 | 6.8 |
| mt_dac | 3.3 | 6.5 |
| servo | 4.6 | 4.5 |

Most of the growth from 15 to 25 mV comes from the bias chain, not from the DAC. With the input pair held off balance by the offset, noise of the tail current becomes a differential current, so the tail reference (Mr, Rf, Mpv in mt_vga_bias) and the reference device of mt_bias (xmref) grow with the square of the offset. The DAC's current follows the same bias through Mpdac and cancels part of it. With vdac and vdacp held by 1 µF in a scratch copy at tt, 85 C and +25 mV, the contribution of xmref at 10 kHz rose from 172 to 322 nV²/Hz while the total fell only from 32.9 to 31.3 nV/√Hz.

What is left of the DAC is the white noise of its units and the kT/C of its line capacitors, which is set by the capacitor alone. The injection filter of the servo adds its own kT/C on the injection gates, divided by the injection ratio of 16.

## Attempts

The figures are the worse sign at 85 C from `signoff sim signoff/mastertrim.toml noise --corner C`, except the second line, which edited the netlist of mt_integ in a copy of that run's deck (ngspice alone).

| step | commit | tt (µV) | ss (µV) | ff (µV) |
|---|---|---|---|---|
| push-pull DAC | e1a9ad4 | 11.23 | 11.82 | 10.63 |
| injection filter 167 kΩ and 16 pF, same pole | copy of e1a9ad4 | 11.14 | 11.74 | |
| and the source line fed by four units through 100 kΩ into 40 pF | not committed | 11.08 | 11.68 | 10.46 |
| the same with 75 kΩ | bafd735 | 11.09 | 11.70 | 10.47 |
| servo OTA output stage at 10 µA a side | efc8cf4 | 11.09 | 11.70 | 10.47 |

The source line's resistor went from 100 to 75 kΩ because vdacp at 100 kΩ and 40 pF was 0.18 of a step short 76 µs after the supply came up at ss, 85 C, 1.62 V, against 0.10 at 75 kΩ (see the note on the settling of the DAC lines). Doubling Mpdac and Mdd to 8 µA took a further 0.6 µV² off at tt and was not kept, because it costs 4 µA of supply for 0.03 µV.

The row is met at tt and ff and missed at ss by 0.60 µV. The DAC, its reference devices and the servo now give less than a tenth of the total at ss, 85 C (10.3 of 137.8 µV² at -25 mV in the same scratch sweep, commit efc8cf4). The rest must come from the VGA's white noise and from the tail reference's noise on the off-balance pair. A filter on the tail line well below its 0.2 MHz corner, or a DAC line that carries the same share of the bias noise as the pair's imbalance, would attack the second.

## After the VGA resize

The VGA resize for the input ends (see the note on VGA headroom at the ends of the input common mode and the trim) cut the VGA's white noise, which the table above leaves as the largest share. With it the row is met at every corner. The CI run of commit 55e38f7 reads 9.85, 10.42 and 9.28 µV at tt, ss and ff with the worse sign at 85 C, and noise_trim_ends 6.39, 6.86 and 5.91 nV/√Hz.

## Full magnitude

At the DAC's full magnitude of each sign (codes 63 and 0, reached with ±35 mV at the input) the noise at 85 C is as follows. About 5 mV of the offset is then left untrimmed. Both signs agree to 0.0001 nV/√Hz, as the push-pull units are symmetric. The first three columns come from `signoff sim signoff/mastertrim.toml noise --corner C --at temp=85 --at vos_in_mv=35,-35` at commit efc8cf4, before the VGA resize, the last two from the same command at commit 2988373, after it.

| corner | code | vn_1mhz_nv, efc8cf4 | vn_10khz_nv, efc8cf4 | vn_band_uv, efc8cf4 | vn_1mhz_nv, 2988373 | vn_band_uv, 2988373 |
|---|---|---|---|---|---|---|
| tt | 63 and 0 | 7.13 | 39.8 | 12.00 | 6.57 | 10.80 |
| ss | 63 and 0 | 7.62 | 41.6 | 12.60 | 7.04 | 11.35 |
| ff | 63 and 0 | 6.63 | 38.0 | 11.36 | 6.11 | 10.23 |

The old DAC read 8.10 and 8.12 nV/√Hz at ss with ±28 mV (codes 60 and 2). At full magnitude the band figure at ss stays above 11.1 µV, 10 mV beyond the specified range of the band row.
