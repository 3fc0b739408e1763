# Servo clear on a gain change

On a gain change mt_ctrl loads the stored DAC code and holds int_rst high for two clock periods, which shorts the integrating capacitors of mt_integ. The filter to the injection gates (1 MΩ and 8 pF, 8 µs) was not reset, so the old correction reached the injection pair for several of its time constants after the clear. The gain step testbench (benches/gain_step.sp, `make gain-step`) holds 20 mV at the input, which leaves nearly a whole DAC step for the servo to hold at 0 dB, settles the servo at 0 dB in the operating point and steps the pins to 16 dB as mt_ctrl does. At tt with the filter of commit e47511e the injection gates still held -83.5 mV of the -93.8 mV at 1 µs, and the output offset was -31.6 mV at 1 µs, -6.6 mV at 10 µs and below 10 mV from 8.0 µs on.

A transmission gate across the filter capacitors, between injp and injn, now closes with int_rst, so the clear removes the differential correction and leaves the common mode to the filter resistors. A first gate of nfet_01v8 and pfet_01v8 (W = 1, L = 0.5) hardly conducted at ss, 1.62 V, -40 C with its channel at 0.9 V, as the integrator's own reset switches did before (the note on the servo reset switch), and the gates kept -67.1 of -90.0 mV at 1 µs. The gate is now nfet_01v8_lvt and pfet_01v8_lvt at W = 1, L = 0.5, the long channel keeping the leakage across the filter small. hp_khz at ff, 85 C is 3.588 kHz with the gate and 3.588 kHz with the standard-threshold one, so its leakage does not move the servo corner.

The filter resistors were shortened to 333 kΩ (L = 330 µm) in the same change, as the note on the injection filter pole recommends. The filter pole is near 60 kHz.

Figures from `signoff sim` of the gain step testbench (`--samples 0`) and the ac, loops and noise testbenches on the repaired mt_integ.

| figure | e47511e, tt | repaired, tt | repaired, ss | repaired, ff |
|---|---|---|---|---|
| injection gates before the step (mV) | -93.8 | -93.8 | -90.0 | -0.2 |
| injection gates 1 µs after the step (mV) | -83.5 | -0.002 | -0.38 | 0.00 |
| output offset 1 µs after the step (mV) | -31.6 | 3.6 | 4.3 | 4.7 |
| output offset 10 µs after the step (mV) | -6.6 | 3.2 | 4.0 | 3.9 |
| hp_khz at -40 / 85 C |  | 3.00 / 2.71 | 2.36 / 2.12 | 3.94 / 3.59 |
| peaking_db at -40 / 85 C |  | 0.36 / 0.34 | 0.35 / 0.34 | 0.36 / 0.35 |

After the repair the output offset after the step is the residual of the 16 dB code, which the servo then removes with its own time constant. The loops testbench at tt gives a servo phase margin of 87.1° (81.3° before) and the noise testbench at ss gives 7.69 nV/√Hz at 85 C.
