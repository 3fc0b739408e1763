# Mastertrim channel model

## 1 Model

model/mt_channel.va is a continuous-time Verilog-A model of the whole channel at its pins, compiled by OpenVAF into build/mt_channel.osdi (`make model`). The input difference, the input offset, the input-referred noise and the injected servo correction are summed and amplified by the gain of the selected code. Two real poles follow, then an output-referred cubic term, and the DAC correction is added at the output. The output is placed symmetrically about a fixed common mode.

The servo is an ideal integrator of the output difference with time constant R·C, followed by the RC filter to the injection gates. Its output is returned at the input through the injection ratio k, because the injection pair shares the input pair's source nodes and so sees the same gain and poles. The high-pass corner is therefore f_hp = A·k/(2π·R·C), with peaking above the filter pole exactly as in the transistor channel. The model uses no event or delay function, because OpenVAF gives wrong results with them.

The reset pin discharges both the integrator and the filter state through a conductance of 10^4 times the state's own, which clears them in a few nanoseconds. This follows mt_ctrl's integrator reset together with the filter switch of review R20. A gain change is simulated in one transient by moving the gain pin and the DAC correction and pulsing the reset.

## 2 Pins

The model has the pins below. Every control level is a voltage against vss.

| pin | function |
|---|---|
| inp, inn | differential input, no input current |
| outp, outn | differential output, ideal voltage about out_cm |
| gain | gain code as a voltage (0 to 4), interpolated linearly between codes |
| rst | above 0.9 V, clears the integrator and the injection filter |
| trim | DAC correction in output volts (differential), added at the output |
| vss | reference of every pin voltage |

## 3 Parameters and their sources

The model testbench (`[[bench]] model`, a command in signoff/mastertrim.toml) takes every parameter from block simulations at the corner that it runs at, with the drawn core of mt_vga extracted. The mt_vga runs hold the core with its bias leaves (mt_vga_bias, mt_bias), the servo in reset as its load, the DAC at zero magnitude, the comparator and 2 pF a side, and drive it through 500 Ω and 2 pF a side. Each parameter comes from the run given in the table.

| parameter | printed as | block simulation | extraction |
|---|---|---|---|
| gain0 to gain4 | gain_g0 to gain_g4 | mt_vga, .ac from 1 kHz to 1 GHz at each code | gain of a two-pole fit from 100 kHz to three times the -3 dB frequency |
| pole1_hz, pole2_hz | pole1_mhz, pole2_mhz | the same run at code 4 | poles of that fit |
| injection | injection_ratio | mt_vga at code 4 with the injection gates driven at the servo's own DC levels, .ac at 10 kHz | gain from the gates over gain from the input |
| res_int, cap_int | res_int_mohm, cap_int_pf | mt_integ alone with its reset off, .ac at 10 kHz at the channel's levels | admittance of the input resistor and current through the integrating capacitor |
| res_filter, cap_filter | res_filter_mohm, cap_filter_pf | the same run, injection gate node driven | admittance of the filter branch |
| offset | offset_mv | mt_vga operating point at code 4 | output offset over gain_g4 |
| noise_white, noise_flicker | noise_white_nv, noise_flicker_uv | mt_vga .noise from 100 Hz to 10 MHz at code 4, source resistors noiseless | fit of S = w² + f1²/f up to 2 MHz, flicker density at 1 Hz |
| cubic | cubic_per_v2 | mt_vga DC sweep of ±70 mV at code 4 | fifth-order fit within ±0.4 V of output, c of y − c·y³ |
| out_cm | out_cm_v | mt_vga operating point at code 4 | output common mode |

The same runs also print the DAC step at the output about zero magnitude (dac_step_mv), the common mode of the injection gates (injection_cm_v) and A·k/(2π·R·C) at code 4 (formula_hp_khz). The poles are fitted at code 4 only and serve every code. The injection gates' DC level is the one that mt_servo gives them, because k moves by about 14 % for each 10 mV between their common mode and the input's.

## 4 Servo corner against the transistors

The model testbench simulates the model in ngspice (.ac from 10 Hz to 100 MHz at code 4) and takes its corner 3 dB below the gain at 1 MHz, as the ac testbench does. It then runs benches/ac.sp on the whole channel at the same corner and temperature. The specification's limit on the difference is 10 %. The table gives the figures of `signoff sim signoff/mastertrim.toml model --corner CORNER` at commit c0ce8b5.

| corner | model_hp_khz | transistor_hp_khz | hp_error_pct | formula_hp_khz | CPU time |
|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 2.606 | 2.602 | 0.16 | 2.99 | 55 s |
| ss (1.62 V, -40 C) | 2.157 | 2.153 | 0.20 | 2.48 | 60 s |
| ff (1.98 V, 85 C) | 3.275 | 3.273 | 0.08 | 3.77 | 38 s |

The parameters printed at the three corners are listed below.

| figure | tt | ss | ff |
|---|---|---|---|
| gain_g0 | 1.0053 | 0.9989 | 1.0168 |
| gain_g1 | 1.5744 | 1.5659 | 1.5870 |
| gain_g2 | 2.5006 | 2.4873 | 2.5127 |
| gain_g3 | 3.9414 | 3.9194 | 3.9593 |
| gain_g4 | 6.1936 | 6.1548 | 6.2376 |
| pole1_mhz | 20.92 | 19.23 | 23.51 |
| pole2_mhz | 105.2 | 102.7 | 106.7 |
| injection_ratio | 0.06336 | 0.06335 | 0.06385 |
| res_int_mohm | 0.9909 | 1.0602 | 0.9034 |
| cap_int_pf | 21.06 | 23.62 | 18.63 |
| res_filter_mohm | 0.9909 | 1.0602 | 0.9034 |
| cap_filter_pf | 8.140 | 9.163 | 7.175 |
| offset_mv | -4.3e-6 | -4.1e-6 | -5.5e-5 |
| noise_white_nv | 6.135 | 5.521 | 6.447 |
| noise_flicker_uv | 1.265 | 1.188 | 1.364 |
| cubic_per_v2 | 0.0820 | 0.1200 | 0.0590 |
| out_cm_v | 1.079 | 1.013 | 1.123 |
| dac_step_mv | 6.391 | 6.281 | 6.373 |

The offset is that of the nominal circuit, because the row runs without mismatch. The noise densities are small-signal figures from .noise with the servo held, and the channel carries no clock while it amplifies.

## 5 Long runs

The long runs take the parameter set that the model testbench printed at tt, stored in model/parameters_tt.txt by `make model-parameters` with the commit it was printed at. Their results are committed in model/results/ with the command and commit that made them.

`make settling` releases the integrator after 10 µs in reset with +15 mV and -15 mV at the input, once untrimmed (DAC at zero magnitude) and once trimmed. The trimmed runs apply the residual that the SAR search leaves with an ideal comparator and a DAC that is linear in the printed step. A third pair of runs starts at code 0 with its stored code, lets the servo settle for 3 ms, then moves to code 4 with its stored code and clears the integrator and the filter for 2 µs, as mt_ctrl does. Each run is watched for 2 ms after the event. The table gives the output offset (differential) after the event.

| case | input offset | at 1 µs | at 10 µs | at 100 µs | below 1 mV after |
|---|---|---|---|---|---|
| release, untrimmed | +15 mV | 92.74 mV | 85.55 mV | 11.95 mV | 207 µs |
| release, untrimmed | -15 mV | -92.74 mV | -85.55 mV | -11.95 mV | 207 µs |
| release, trimmed (code 46) | +15 mV | 3.36 mV | 3.10 mV | 0.44 mV | 64 µs |
| release, trimmed (code 16) | -15 mV | 3.03 mV | 2.79 mV | 0.39 mV | 59 µs |
| code 0 to 4 (codes 34 to 46) | +15 mV | 3.36 mV | 3.18 mV | 0.46 mV | 66 µs |
| code 0 to 4 (codes 28 to 16) | -15 mV | 3.03 mV | 2.87 mV | 0.41 mV | 61 µs |

`make spectrum` drives two tones at 1.0 and 1.2 MHz at code 4 with the servo running and no input offset. Each tone is set to 400 mVppd at the output from the fitted gain and poles with the cubic's compression added back. The run is 400 µs long, and a rectangular FFT of 200 to 400 µs on a 2 ns grid gives 5 kHz bins. Both tones read 0.400 Vppd and IM3 reads -52.0 dBc. model/results/spectrum.csv holds every bin up to 3 MHz in dBc against the 1.0 MHz tone.

## 6 Planted fault

tests/faults/integ_resistor_length.patch draws the integrating resistors R1 and R2 of mt_integ at L = 249 instead of 995. signoff applies it to a copy, runs `make netlist` and expects the hp_corner row to fail. The table gives the runs at tt in a copy of commit c0ce8b5, with and without the patch.

| figure | without the patch | with the patch |
|---|---|---|
| hp_khz of the ac testbench at -40 C | 2.734 kHz | 8.011 kHz |
| hp_khz of the ac testbench at 85 C | 2.480 kHz | 7.323 kHz |
| res_int_mohm of the model testbench | 0.9909 | 0.2487 |
| model_hp_khz | 2.606 kHz | 7.707 kHz |
| transistor_hp_khz at 27 C | 2.602 kHz | 7.658 kHz |
| hp_error_pct | 0.16 | 0.64 |

The corner rises by about 2.9 times, not 4, because the injection filter's pole now lies closer to the loop's crossover and the peaking grows from 0.9 to 2.4 dB.

## 7 Limits of the model

The model has no temperature or supply dependence of its own, and each corner has its own parameter set. The output is an ideal source, so output impedance and the load of the next stage enter only through the fitted poles. The integrator is ideal, so the residual offset of the servo OTA and its finite gain are not modelled. The cubic term is fitted at DC at code 4 and has no even-order term, so the model predicts no second-order products. Noise in a transient run is silent, as for every ngspice device.
