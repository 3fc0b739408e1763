# Second-order products, rejection, compression and output common mode

The DAC and the servo correct the offset in the loads, so the input pair stays off balance by the static input offset. Its curvature then turns the two-tone signal into second-order products and common-mode and supply signals into a differential output. Three records outside CI give these figures at each corner, with the commit and command that made them in their headers. Every run is a channel testbench with the drawn core extracted, at 16 dB unless a gain code is named.

## 1 Methods

The figures are taken as listed below.

| figure | record | method |
|---|---|---|
| IM2 | records/iip2.txt | im3 testbench, two tones leveled to 400 mVppd each at the output, trimmed against vos_in_mv. The larger of the products at f2 - f1 (200 kHz) and f1 + f2 (2.2 MHz), fitted over 5 to 15 µs, against the geometric mean of the two output tones. |
| IIP2 | records/iip2.txt | power of one input tone at the differential input pins in 50 Ω (geometric mean of the two tones' fitted amplitudes) less IM2 |
| CMRR | records/rejection.txt | rejection testbench, trimmed against vos_in_mv with the servo closed. Three .ac runs at 1 MHz drive the sources differentially, both sources in phase, and the supply. CMRR is the differential gain over the gain from the common-mode drive to the differential output. |
| PSRR | records/rejection.txt | the differential gain over the gain from vdd to the differential output, in the same testbench |
| IM3 of each code | records/gain_codes.txt | gain codes testbench, each code trimmed against 15 mV, two tones leveled as in the im3 testbench |
| 1 dB compression | records/gain_codes.txt | single 1 MHz tones stepped from 0.1 to 1.6 Vpk at the output in 0.1 V steps of the small-signal gain, amplitudes fitted over 2 to 6 µs, the 1 dB drop interpolated between steps and given as differential output amplitude |
| output common mode | records/headroom.txt | im3 testbench's own operating point with the servo closed, trimmed against 15 mV, input at 0.9 V |

## 2 Second-order figures and rejection

The table compares the channel before the headroom repair (commit 4c5bcfa, sink-only DAC and the first VGA sizes) with the repaired one (`make rejection` at commit e4830c8). The earlier column was made with the same testbenches and calls in a copy of commit 4c5bcfa. The mismatch column is the worst of 10 samples at 15 mV.

| figure | corner | before, 0 mV | before, 15 mV | after, 0 mV | after, 15 mV | after, worst sample |
|---|---|---|---|---|---|---|
| IIP2 (dBm) | tt | 62.1 | 26.1 | 62.1 | 25.5 | |
| | ss | 55.8 | 22.6 | 55.8 | 22.6 | |
| | ff | 58.3 | 29.5 | 58.0 | 28.3 | |
| CMRR at 1 MHz (dB) | tt | 98.2 | 31.5 | 109.1 | 31.7 | 27.6 |
| | ss | 107.6 | 29.3 | 95.9 | 30.6 | 25.6 |
| | ff | 98.1 | 32.4 | 71.4 | 31.9 | 31.0 |
| PSRR at 1 MHz (dB) | tt | 88.1 | 55.6 | 110.7 | 59.8 | 54.8 |
| | ss | 104.9 | 54.4 | 90.3 | 58.3 | 52.9 |
| | ff | 89.8 | 55.8 | 97.2 | 58.5 | 57.3 |

The repair left IIP2 within 1.2 dB and CMRR at 15 mV within 1.3 dB, because the static offset still sits across the input pair. It raised PSRR at 15 mV by 2.7 to 4.2 dB. The offset sets both rejections, so with 15 mV trimmed they stay near 31 dB and 58 to 60 dB, and mismatch takes up to 5.0 dB more of CMRR and 5.4 dB more of PSRR at ss. Without offset the figures rest on small asymmetries of the channel and spread from 71 to 111 dB.

An earlier record of the repaired channel (commit cdd2388, before the DAC reference was raised to 4.3 µA and the servo OTA and the injection filter were changed) read IIP2 25.4, 22.5 and 29.0 dBm, CMRR 31.1, 29.8 and 36.3 dB and PSRR 58.9, 57.2 and 63.9 dB at tt, ss and ff with 15 mV trimmed.

## 3 IM3 and compression at each gain code

The table gives IM3 at 400 mVppd a tone and the 1 dB compression point of each code (make gain-codes, commit e4830c8).

| code | IM3 tt | IM3 ss | IM3 ff | compression tt | compression ss | compression ff |
|---|---|---|---|---|---|---|
| 0 (0 dB) | -38.6 dBc | -33.6 dBc | -43.5 dBc | 0.56 Vpk | 0.45 Vpk | 0.70 Vpk |
| 1 (4 dB) | -44.8 dBc | -40.5 dBc | -48.6 dBc | 0.77 Vpk | 0.63 Vpk | 0.91 Vpk |
| 2 (8 dB) | -49.7 dBc | -46.0 dBc | -53.0 dBc | 0.98 Vpk | 0.82 Vpk | 1.11 Vpk |
| 3 (12 dB) | -52.0 dBc | -48.9 dBc | -54.9 dBc | 1.11 Vpk | 0.95 Vpk | 1.23 Vpk |
| 4 (16 dB) | -51.3 dBc | -48.4 dBc | -53.9 dBc | 1.10 Vpk | 0.95 Vpk | 1.25 Vpk |

The record of commit cdd2388 agreed with it to 0.1 dB and 0.01 V at every code. The target took 31 minutes of wall time with three runs in parallel, most of it for the run at ss, where every operating point of the compression steps needs gmin stepping.

At low gain the degeneration is large and the input swing for the same output is six times that at 16 dB, so the input pair's own curvature sets IM3 and compression. The specification binds IM3 at 16 dB only. The im3 testbench at code 4 and this record agree to 0.01 dB at every corner.

## 4 Output common mode at the supply ends

The output common mode follows the supply less the load drop. The table gives it at both supply ends (make headroom, commit 3d19173), with its change per volt of supply between them.

| corner | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V | slope -40 C | slope 85 C |
|---|---|---|---|---|---|---|
| tt | 1.002 V | 1.307 V | 0.883 V | 1.193 V | 0.85 V/V | 0.86 V/V |
| ss | 1.014 V | 1.318 V | 0.907 V | 1.217 V | 0.84 V/V | 0.86 V/V |
| ff | 0.983 V | 1.290 V | 0.842 V | 1.151 V | 0.85 V/V | 0.86 V/V |

The range is 0.842 to 1.318 V. The slope is below 1 because the tail mirrors in mt_vga_bias carry a little more current at the high supply. With the input at 0.85 or 0.95 V and ±25 mV trimmed it moves by about 2 mV (the crossings note gives those points).
