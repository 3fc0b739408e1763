.. ----------------------------------------------------------------------------
.. datasheet.rst          Mastertrim channel datasheet
.. ----------------------------------------------------------------------------

==========================================
Mastertrim differential baseband channel
==========================================

1 Description
=============

Mastertrim is one differential baseband channel, I or Q, for a direct-conversion UMTS receiver on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A source-degenerated VGA amplifies the mixer output by 0 to 16 dB in 4 dB steps. A DC-offset servo integrates the VGA's output offset and returns it through an injection pair of 1/16 of the input pair's transconductance at the VGA input, which sets a high-pass corner of about 3 kHz at 16 dB. At power-up a 6-bit current-steering trim DAC, searched by the SAR controller mt_ctrl through a StrongARM comparator, cancels the static offset of every gain code before the servo is released. The input-referred noise is below 8 nV/√Hz at 1 MHz at every corner.

The channel contains the analog macro mt_channel (the VGA core mt_vga, its bias, the servo, the DAC, the comparator and the control buffers) and the logic block mt_ctrl. The VGA core is drawn as a common-centroid layout, and every channel figure below is simulated with that core extracted.

2 Pins and modes
================

The channel has the pins below. Logic levels are 0 and vdd.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - pin
     - direction
     - function
   * - inp, inn
     - in
     - differential input, common mode 0.9 V ± 50 mV from the mixer
   * - outp, outn
     - out
     - differential output into 2 pF a side, common mode vdd less the load drop (0.89 to 1.28 V over the corners)
   * - gain[2:0]
     - in
     - static gain code, 0 to 4 for 0 to 16 dB in 4 dB steps, codes 5 to 7 give 16 dB
   * - clk
     - in
     - 1 MHz clock of the trim
   * - rst_n
     - in
     - low holds the DAC at mid-code and the servo in reset, and its release starts the trim
   * - servo_hold
     - in
     - high keeps the servo in reset after the trim
   * - trim_done
     - out
     - high once the trim of all five gain codes has ended
   * - vdd, vss
     - supply
     - 1.8 V and ground

The channel has the modes below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - mode
     - entered by
     - state
   * - reset
     - rst_n low
     - gsel follows the gain pins, DAC at mid-code (no current), servo and injection filter cleared, no strobe
   * - trim
     - release of rst_n
     - each gain code in turn with its 6-bit search, servo cleared, one strobe for each low half-period of clk
   * - reception
     - end of the trim
     - gain of the pins with its stored DAC code, servo running
   * - servo held
     - servo_hold high
     - as reception, with the servo and its filter cleared
   * - gain change
     - new code on gain[2:0] after the trim
     - stored code of the new gain loaded on the next rising edge, servo and filter cleared for two clock periods, no new search

3 Power-up sequence and timing
==============================

rst_n must be held low for at least 50 µs after vdd is up, so that the filtered bias lines settle. The input must be quiet during the trim, because the search trims the DAC to whatever the VGA puts out. The release of rst_n passes through a two-flop synchroniser, and the search starts on the second rising edge of clk after the release. gsel then moves to gain code 0 with the DAC at mid-code, and the first strobe starts on the next falling edge, half a period later, when the VGA has settled for more than nine of its time constants.

Each gain code takes six clock periods, one for each bit from the sign bit down. The trial code changes on a rising edge, the comparator is strobed through the low half-period, and its decision is read on the next rising edge. The codes are trimmed in the order 0, 1, 2, 3, 4 and stored. trim_done rises 30 periods after the search started, the strobe stops, and gsel and the DAC take the pins' code and its stored value. The servo is released two periods later unless servo_hold is high.

The timing at 1 MHz is given below.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - interval
     - value
     - source
   * - rst_n low after vdd is up
     - ≥ 50 µs
     - requirement
   * - release of rst_n to the start of the search
     - 1 to 2 µs
     - sar_bench
   * - release of rst_n to trim_done
     - 31 to 32 µs
     - sar_bench; 31.5 µs in the trim testbench
   * - clear of the servo after the trim and after a gain change
     - 2 µs
     - sar_bench
   * - servo settled to 1 mV after a gain change from code 0 to 4, ±15 mV at the input
     - 62 to 65 µs
     - model (section 6)
   * - servo settled to 1 mV after its release with ±15 mV at the input, trimmed
     - 60 to 63 µs
     - model (section 6)

A new code on gain[2:0] after the trim is taken on the next rising edge. The new gain and its stored DAC code are applied together, and the integrator and the injection filter are cleared for two periods. No search runs during reception, because it would trim the DAC to the signal. A low level on rst_n during the trim acts at once and discards the decision of a cut strobe.

4 Electrical characteristics
============================

The figures below come from the CI run of commit 3fbd43d on 2026-12-20 (`.ci/run` on a clean clone, 32.6 minutes on 8 cores), in which `signoff run signoff/mastertrim.toml` and `signoff run signoff/mt_vga.toml` both ended SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low), and a row with a temperature or supply list runs at each of those values at each corner. The channel testbenches simulate the drawn core of mt_vga as its extracted layout (capacitance only) and every other block as its schematic with estimated wire loads, which the source column calls extracted core. The gain code is 4 (16 dB) unless the row names another.

4.1 Rows of the specification
-----------------------------

The rows of the specification are given below, with both temperature ends where the row runs at them.

.. list-table::
   :header-rows: 1
   :widths: 34 13 14 14 14 11

   * - figure
     - limit
     - tt
     - ss
     - ff
     - source
   * - input-referred noise at 1 MHz, source resistance excluded, at -40 / 85 C (nV/√Hz)
     - ≤ 8
     - 5.54 / 7.17
     - 5.90 / 7.69
     - 5.16 / 6.65
     - extracted core
   * - upper -3 dB frequency at -40 / 85 C (MHz)
     - ≥ 3
     - 20.3 / 19.1
     - 18.1 / 17.0
     - 23.1 / 21.9
     - extracted core
   * - high-pass corner at -40 / 85 C (kHz)
     - 1.5 to 6
     - 3.00 / 2.71
     - 2.36 / 2.12
     - 3.94 / 3.59
     - extracted core
   * - IM3, two tones at 1.0 and 1.2 MHz of 400 mVppd each at the output (dBc)
     - ≤ -45
     - -51.5
     - -48.6
     - -54.4
     - extracted core
   * - level of each tone in the IM3 run (Vppd)
     - 0.392 to 0.408
     - 0.4000
     - 0.3999
     - 0.4000
     - extracted core
   * - output offset after trim, servo held, ±15 mV at the input, largest of 10 mismatch samples a sign (mV)
     - ≤ 40
     - 6.2
     - 7.1
     - 6.5
     - extracted core
   * - supply current, trimmed against 15 mV (µA)
     - ≤ 600 at tt
     - 530.1
     - 401.4
     - 715.6
     - extracted core
   * - model f_hp against the transistors' at the same corner (%)
     - ≤ 10
     - 0.10
     - 0.13
     - 0.01
     - model against extracted core
   * - input-referred noise at 1 MHz, 27 C, stretch (nV/√Hz)
     - ≤ 6
     - 6.40, missed
     -
     -
     - extracted core
   * - IM3, stretch (dBc)
     - ≤ -55
     - -51.5, missed
     - -48.6, missed
     - -54.4, missed
     - extracted core

The supply current is bound at typical only, and the tone testbench prints it at every corner.

4.2 Block limits and the project's own rows
-------------------------------------------

The block limits named in the specification and the rows the project added are given below. A supply and temperature row gives the worst of the four combinations of 1.62 and 1.98 V with -40 and 85 C at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 13 14 14 14 11

   * - figure
     - limit
     - tt
     - ss
     - ff
     - source
   * - DAC range, smaller full-scale offset at the input (mV)
     - ≥ 25
     - 31.5
     - 31.4
     - 31.2
     - extracted core
   * - the same at the supply and temperature ends (mV)
     - ≥ 25
     - 30.0
     - 30.3
     - 29.6
     - extracted core
   * - comparator offset sigma, 30 mismatch samples (mV)
     - ≤ 5
     - 2.05
     - 1.86
     - 2.17
     - extracted core
   * - largest gain error of the five codes at 1 MHz (dB)
     - ≤ 0.5 at tt, ≤ 1.5
     - 0.21
     - 0.27
     - 0.15
     - extracted core
   * - OTA phase margin (°)
     - ≥ 60
     - 93.0
     - 92.8
     - 94.0
     - extracted core
   * - CMFB phase margin (°)
     - ≥ 45
     - 64.8
     - 64.3
     - 64.4
     - extracted core
   * - servo loop phase margin (°)
     - ≥ 60
     - 87.1
     - 87.0
     - 87.1
     - extracted core
   * - bias reference current after start-up from a dead state (µA)
     - ≥ 5
     - 9.95
     - 6.60
     - 14.8
     - schematic
   * - VGA tails above saturation at the supply and temperature ends (V)
     - ≥ 0.1
     - 0.144
     - 0.134
     - 0.142
     - extracted core
   * - IM3 at the supply and temperature ends (dBc)
     - ≤ -45
     - -49.0
     - -48.6
     - -47.3
     - extracted core
   * - supply current with the DAC at full magnitude (µA)
     - ≤ 600 at tt
     - 562.5
     - 430.7
     - 752.1
     - extracted core
   * - high-pass corner over 10 mismatch samples (kHz)
     - 1.5 to 6
     - 2.52 to 3.29
     - 2.01 to 2.89
     - 3.24 to 3.98
     - extracted core

4.3 Further figures
-------------------

The figures below are printed by the same testbenches and carry no limit.

.. list-table::
   :header-rows: 1
   :widths: 40 17 17 17 9

   * - figure
     - tt
     - ss
     - ff
     - source
   * - gain of codes 0 to 4 at 1 MHz (dB)
     - 0.02, 3.90, 7.93, 11.89, 15.79
     - -0.05, 3.84, 7.87, 11.83, 15.73
     - 0.12, 3.98, 7.97, 11.93, 15.86
     - extracted core
   * - output common mode at -40 / 85 C (V)
     - 1.149 / 1.016
     - 1.013 / 0.891
     - 1.280 / 1.124
     - extracted core
   * - in-band peaking of the servo loop (dB)
     - 0.34 to 0.36
     - 0.34 to 0.35
     - 0.35 to 0.36
     - extracted core
   * - injection gates' common mode less the input's, nominal / over 10 mismatch samples (mV)
     - 0.7 to 1.0 / -9.0 to 10.0
     - 0.6 to 0.7 / -9.8 to 11.4
     - 0.8 to 1.5 / -7.8 to 10.3
     - extracted core
   * - output offset before trim, ±15 mV at the input, 10 mismatch samples a sign (mV)
     - -105.4 to 102.7
     - -102.9 to 101.1
     - -108.0 to 104.5
     - extracted core
   * - DAC code after trim, +15 mV / -15 mV
     - 44 to 48 / 13 to 17
     - 45 to 48 / 14 to 17
     - 44 to 48 / 13 to 17
     - extracted core
   * - largest excursion of the DAC reference line during the trim (mV)
     - 0.50
     - 0.35
     - 0.64
     - extracted core
   * - comparator decision time (ns)
     - 1.7 to 2.8
     - 3.4 to 5.0
     - 1.4 to 2.5
     - extracted core
   * - OTA tail above saturation at the supply and temperature ends (V)
     - 0.28
     - 0.30
     - 0.25
     - extracted core

The untrimmed input-referred offset, taken as the offset before trim over the 16 dB gain of the corner less the applied ±15 mV and averaged over the two signs of each sample, has a sigma of 0.96 mV over the 30 samples, and its largest value is 2.49 mV (ff).

4.4 Drawn VGA core
------------------

The drawn core's own configuration (signoff/mt_vga.toml) simulates mt_vga alone at 16 dB, extracted, with its bias and the blocks that load it as schematics. Its figures from the same CI run are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - input-referred noise at 1 MHz at -40 / 85 C (nV/√Hz)
     - ≤ 8
     - 5.06 / 6.79
     - 5.43 / 7.29
     - 4.68 / 6.28

5 Logic
=======

mt_ctrl (rtl/mt_ctrl.sv) decodes the gain pins to the thermometer code gsel[3:0] of the degeneration switches, runs the SAR search of every gain code, stores the five codes, and drives the DAC code dac[5:0], the servo reset int_rst and the comparator strobe. The search works on an offset-binary code, and the DAC takes it as sign and magnitude, so codes 31 and 32 both draw no current. Its registers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - register
     - bits
     - function
   * - release_sync
     - 2
     - synchroniser of the release of rst_n
   * - code
     - 6
     - trial or applied DAC code, offset binary
   * - stored
     - 5 × 6
     - trimmed code of each gain code
   * - bit_index, trim_gain
     - 3, 3
     - bit and gain code under search
   * - gain_applied
     - 3
     - gain code applied after the trim
   * - clear_count
     - 2
     - clock periods of servo clear left after a gain change
   * - searching, trim_done
     - 1, 1
     - search running, search ended

The logic was simulated in Icarus by its testbench and reset test and taken through the kit's stock OpenROAD flow on sky130hd. The figures from the CI run named in section 4 are given below.

.. list-table::
   :header-rows: 1
   :widths: 50 18 32

   * - figure
     - limit
     - result
   * - sar_bench failures, with the number of cases run
     - 0
     - 0 of 253 cases
   * - sar_reset unknown output bits after reset, with the number of bits checked
     - 0
     - 0 of 9711
   * - violations after detailed routing
     - 0
     - 0
   * - worst setup or hold slack at the slow corner, 5 % derate (ns)
     - ≥ 0
     - 0.691
   * - worst setup or hold slack at the fast corner, 5 % derate (ns)
     - ≥ 0
     - 0.211
   * - derate applied in the flow's timing (%)
     - ≥ 5
     - 5
   * - standard cells, die area
     -
     - 382 cells, 10,844 µm²

sar_bench (tests/ctrl/sar_bench.sv) runs mt_ctrl against a behavioural channel with the gain of each code, a DAC step of 7 mV at the output, a first-order settling of 55 ns, a comparator offset of 3 mV and 300 µV of seeded Gaussian noise. It sweeps offsets across and beyond the DAC's range at each gain code, changes the gain after the trim (the stored code must load with no strobe) and during it, resets during the trim, applies codes 5 to 7 and servo_hold, and releases rst_n at 13 points of the clock period. Every strobe is checked to last half a period and to begin half a period after gsel and the trial code last changed. sar_reset (tests/ctrl/sar_reset.sv) asserts rst_n from unknown inputs and state, with the clock running and stopped at either level, and checks every output bit each quarter period through reset, trim and a gain change. The planted fault tests/faults/gain_load_previous.patch makes a gain change load the stored code of the gain being left, and sar_bench counted 229 failures with it in the CI run's fault check.

The flow (flow/sar_flow.py) runs the stock flow unchanged with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a hold margin of 0.2 ns, 30 % utilization and a 4 µm core margin. The clock is 1000 ns, every input and output has 20 % of the period as its delay, and cmp is timed from the falling edge because the comparator is strobed while clk is low. The worst slack at both corners is the hold check between the two flops of the synchroniser, and the setup slack is about 298 ns.

6 Channel model
===============

model/mt_channel.va is a continuous-time Verilog-A model of the channel at its pins, compiled by OpenVAF into build/mt_channel.osdi (`make model`). The input difference, the input offset, the input-referred noise and the injected servo correction are summed and amplified by the gain of the selected code. Two real poles follow, then an output-referred cubic term, and the DAC correction is added at the output. The servo is an integrator of the output difference with time constant R·C, followed by the RC filter to the injection gates, and its output returns at the input through the injection ratio k. The high-pass corner is therefore f_hp = A·k/(2π·R·C), with the same peaking above the filter pole as the transistor channel. The reset pin clears the integrator and the filter together, as int_rst does in mt_integ. The model uses no event or delay function.

The model has the pins below. Every control level is a voltage against vss.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - pin
     - function
   * - inp, inn
     - differential input, no input current
   * - outp, outn
     - differential output, an ideal source about out_cm
   * - gain
     - gain code as a voltage, 0 to 4, interpolated linearly between codes
   * - rst
     - above 0.9 V clears the integrator and the injection filter
   * - trim
     - DAC correction in output volts, differential, added at the output
   * - vss
     - reference of every pin voltage

6.1 Parameters and their sources
--------------------------------

The model testbench (the command bench model of signoff/mastertrim.toml) takes every parameter from block simulations at the corner it runs at, with the drawn core of mt_vga extracted. The mt_vga runs hold the core with its bias leaves (mt_vga_bias, mt_bias), the servo in reset as its load, the DAC at zero magnitude, the comparator and 2 pF a side, and drive it through 500 Ω and 2 pF a side. Each parameter comes from the block simulation given below.

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - parameter (printed as)
     - block simulation
     - extraction
   * - gain of each code (gain_g0 to gain_g4)
     - mt_vga, .ac from 1 kHz to 1 GHz at each code
     - gain of a two-pole fit from 100 kHz to three times the -3 dB frequency
   * - two poles (pole1_mhz, pole2_mhz)
     - the same run at code 4
     - poles of that fit, used for every code
   * - injection ratio k (injection_ratio)
     - mt_vga at code 4 with the injection gates driven at the DC levels that mt_servo gives them, .ac at 10 kHz
     - gain from the gates over gain from the input
   * - integrator R and C (res_int_mohm, cap_int_pf)
     - mt_integ alone with its reset off, .ac at 10 kHz at the channel's levels
     - admittance of the input resistor and current through the integrating capacitor
   * - filter R and C (res_filter_mohm, cap_filter_pf)
     - the same run with the injection gate node driven
     - admittance of the filter branch
   * - input offset (offset_mv)
     - mt_vga operating point at code 4
     - output offset over gain_g4
   * - white and flicker noise (noise_white_nv, noise_flicker_uv)
     - mt_vga .noise from 100 Hz to 10 MHz at code 4, source resistors noiseless
     - fit of S = w² + f1²/f up to 2 MHz, flicker density at 1 Hz
   * - cubic term (cubic_per_v2)
     - mt_vga DC sweep of ±70 mV at code 4
     - fifth-order fit within ±0.4 V of output, c of y - c·y³
   * - output common mode (out_cm_v)
     - mt_vga operating point at code 4
     - output common mode
   * - DAC step (dac_step_mv)
     - mt_vga at DAC magnitude 1 of each sign
     - output step about zero magnitude

The injection gates are biased at the level that mt_servo gives them, because k moves by about 14 % for each 10 mV between their common mode and the input's. The offset is that of the nominal circuit, because the row runs without mismatch. The noise densities are small-signal figures from .noise with the servo held. The comparator is not strobed after the trim, so no clocked block switches while the channel amplifies, and no clocked-noise estimate is quoted.

6.2 Servo corner against the transistors
----------------------------------------

The model testbench simulates the model in ngspice (.ac from 10 Hz to 100 MHz at code 4) and takes its corner 3 dB below the gain at 1 MHz, as the ac testbench does. It then runs the ac testbench's deck on the whole channel at the same corner and temperature. The figures from the CI run named in section 4 are given below, with A·k/(2π·R·C) at code 4 for comparison.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - model f_hp (kHz)
     - transistors' f_hp (kHz)
     - difference (%)
     - A·k/(2π·R·C) (kHz)
   * - tt (1.8 V, 27 C)
     - 2.851
     - 2.849
     - 0.10
     - 2.99
   * - ss (1.62 V, -40 C)
     - 2.359
     - 2.356
     - 0.13
     - 2.48
   * - ff (1.98 V, 85 C)
     - 3.588
     - 3.588
     - 0.01
     - 3.77

The corner lies about 5 % below the formula's value at every corner. With the former 1 MΩ injection filter it lay 13 % below at tt (2.606 against 2.99 kHz at commit c0ce8b5), so the difference follows the filter's pole. The parameters printed at the three corners in the same run are given below.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - parameter
     - tt
     - ss
     - ff
   * - gain of codes 0 to 4 (V/V)
     - 1.005, 1.574, 2.500, 3.941, 6.194
     - 0.999, 1.566, 2.487, 3.919, 6.155
     - 1.017, 1.587, 2.512, 3.959, 6.238
   * - poles (MHz)
     - 20.9, 105.2
     - 19.2, 102.7
     - 23.5, 106.7
   * - injection ratio k
     - 0.06336
     - 0.06335
     - 0.06385
   * - integrator R (MΩ), C (pF)
     - 0.991, 21.06
     - 1.060, 23.62
     - 0.903, 18.63
   * - filter R (MΩ), C (pF)
     - 0.329, 8.13
     - 0.352, 9.15
     - 0.300, 7.17
   * - white noise (nV/√Hz), flicker at 1 Hz (µV/√Hz)
     - 6.05, 1.18
     - 5.54, 1.12
     - 6.30, 1.26
   * - cubic term (1/V²)
     - 0.082
     - 0.115
     - 0.059
   * - output common mode (V)
     - 1.079
     - 1.013
     - 1.123
   * - DAC step at the output (mV)
     - 6.39
     - 6.31
     - 6.37

6.3 Long runs
-------------

The long runs take the parameter set that the model testbench printed at tt, stored in model/parameters_tt.txt by `make model-parameters`. Their results are kept in model/results/ with the command and commit that made them, and are not part of CI.

`make settling` releases the integrator after 10 µs in reset with +15 mV and -15 mV at the input, once with the DAC at zero magnitude and once trimmed. The trimmed runs apply the residual that the SAR search leaves with an ideal comparator and a DAC that is linear in the printed step. A third pair of runs starts at code 0 with its stored code, lets the servo settle for 3 ms, then moves to code 4 with its stored code and clears the integrator and the filter for 2 µs, as mt_ctrl does. Each run is followed for 2 ms after the event. The differential output offset after the event is given below (commit 0f73452).

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 12 16

   * - case
     - input offset
     - at 1 µs
     - at 10 µs
     - at 100 µs
     - below 1 mV after
   * - release, DAC at zero magnitude
     - ±15 mV
     - ±92.6 mV
     - ±80.5 mV
     - ±13.5 mV
     - 231 µs
   * - release, trimmed (code 46)
     - +15 mV
     - 3.31 mV
     - 2.88 mV
     - 0.48 mV
     - 63 µs
   * - release, trimmed (code 16)
     - -15 mV
     - 3.07 mV
     - 2.67 mV
     - 0.45 mV
     - 60 µs
   * - code 0 to 4 (codes 34 to 46)
     - +15 mV
     - 3.32 mV
     - 2.99 mV
     - 0.50 mV
     - 65 µs
   * - code 0 to 4 (codes 28 to 16)
     - -15 mV
     - 3.08 mV
     - 2.77 mV
     - 0.47 mV
     - 62 µs

The same gain step was run on the transistors at tt by `make gain-step` (records/gain_step_tt.txt), with 20 mV at the input so that the servo holds nearly a whole DAC step at 0 dB. The output offset was 3.6 mV 1 µs after the step and 3.2 mV after 10 µs, the residual of the 16 dB code, and the injection gates were cleared to 0.05 µV within 1 µs.

`make spectrum` drives two tones at 1.0 and 1.2 MHz at code 4 with the servo running and no input offset. Each tone is set to 400 mVppd at the output from the fitted gain and poles with the cubic term's compression added back. The run is 400 µs long, and a rectangular FFT of 200 to 400 µs on a 2 ns grid gives 5 kHz bins. Both tones read 0.400 Vppd and IM3 reads -52.0 dBc (commit 97d0fb4), against -51.5 dBc from the transistors at tt in section 4. model/results/spectrum.csv holds every bin up to 3 MHz in dBc against the 1.0 MHz tone.

6.4 Planted fault
-----------------

tests/faults/integ_resistor_length.patch draws the integrating resistors R1 and R2 of mt_integ at L = 249 µm instead of 995 µm, as if the length of a 250 kΩ resistor had been entered. signoff applies it to a copy, runs `make netlist` and expects the hp_corner row to fail, which it did in the CI run. The figures at tt with and without the patch are given below (`signoff sim` of the ac and model testbenches in a patched clone of commit 3fbd43d, and the CI run).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - without the patch
     - with the patch
   * - hp_khz of the ac testbench at -40 / 85 C
     - 3.00 / 2.71 kHz
     - 10.34 / 9.39 kHz
   * - res_int_mohm of the model testbench
     - 0.991
     - 0.249
   * - model f_hp
     - 2.851 kHz
     - 9.901 kHz
   * - transistors' f_hp at 27 C
     - 2.849 kHz
     - 9.842 kHz
   * - difference
     - 0.10 %
     - 0.60 %

6.5 Limits of the model
-----------------------

The model has no temperature or supply dependence of its own, and each corner has its own parameter set. The output is an ideal source, so the output impedance and the next stage's load enter only through the fitted poles. The integrator is ideal, so the residual offset and finite gain of the servo OTA are not modelled. The cubic term is fitted at DC at code 4 and has no even-order term, so the model gives no second-order products. Noise is silent in a transient run, as for every ngspice device.

7 Plots
=======

The plots below are drawn by tools/plots.py from the output files of the testbenches and the model runs that `make plots` starts at tt. They were made on the sources of commit 085c7e3, which differ from those of the CI run's commit 3fbd43d only in the review record, and the runs' folders under build/ are not kept.

.. figure:: plots/gain.png

   Gain of each code against frequency at tt, with the output common mode of each code (curves testbench, .ac on the channel with the drawn core extracted, 15 mV at the input trimmed).

.. figure:: plots/noise.png

   Input-referred noise density at 16 dB at tt, source resistors noiseless (curves testbench, .noise, extracted core). It rises towards low frequencies, and the specification holds the value at 1 MHz.

.. figure:: plots/two_tone.png

   Output spectrum of the im3 testbench at tt, two tones of 400 mVppd at 1.0 and 1.2 MHz at the output, 15 mV at the input trimmed, from a rectangular FFT of its 10 µs window (extracted core). The second-order products at 0.2 and 2.2 MHz read about -46 dBc, and no row of the specification bounds them.

.. figure:: plots/trim.png

   Differential output during the trim at tt with +15 and -15 mV at the input (trim testbench, mt_ctrl in d_cosim, extracted core). rst_n is released at 50 µs, the five gain codes are searched in turn, and 16 dB is applied at trim_done.

.. figure:: plots/settling.png

   Output offset on the model after the release of the integrator with 15 mV at the input, untrimmed and trimmed, and after a gain change from code 0 to code 4 with the stored codes and the servo cleared for 2 µs (`make settling`, parameters printed by the model testbench at tt).

8 Layout of the VGA core
========================

The VGA core mt_vga is drawn by layout/mt_vga.tcl in Magic as a common-centroid array with dummies: the input pair of 16 units a side, the injection pair of one unit a side, the split tails, the degeneration array with its switches and the res_high_po loads. The CI run named in section 4 found it DRC clean and matching its schematic in LVS, and extracted it with capacitance only for every channel testbench. Its area is 12,202 µm², and its extracted wiring adds 581 fF. The planted fault tests/faults/vga_injection_gate.patch wires the gate of the inp side's injection unit to injn and must turn LVS, which it did.

.. figure:: mt_vga_layout.png

   Layout of mt_vga drawn from build/layout/mt_vga.gds by layout/plot_layout.py (`make layout-png`).
