.. ----------------------------------------------------------------------------
.. datasheet.rst          Mastertrim channel datasheet
.. ----------------------------------------------------------------------------

==========================================
Mastertrim differential baseband channel
==========================================

1 Description
=============

Mastertrim is one differential baseband channel, I or Q, for a direct-conversion UMTS receiver on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A source-degenerated VGA amplifies the mixer output by 0 to 16 dB in 4 dB steps. A DC-offset servo integrates the VGA's output offset and returns it through an injection pair of 1/16 of the input pair's transconductance at the VGA input, which sets a high-pass corner of about 3 kHz at 16 dB. At power-up a 6-bit current-steering trim DAC, searched by the SAR controller mt_ctrl through a StrongARM comparator, cancels the static offset of every gain code before the servo is released. The input-referred noise is below 8 nV/√Hz at 1 MHz at every corner.

The channel contains the analog macro mt_channel (the VGA core mt_vga, its bias, the servo, the DAC, the comparator and the control buffers) and the logic block mt_ctrl. The VGA core, the trim DAC and the comparator are drawn as common-centroid layouts. The channel figures of section 4 come from the CI run of commit 4104f6c, with all three blocks drawn and extracted (capacitance only). The sign-off does not extract wire resistance. records/rc_record.txt gives its effect for the VGA core, and that of the DAC and the comparator has not been recorded.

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

rst_n must be held low for at least 50 µs after vdd is up, so that the filtered bias lines settle. The DAC's sink and source lines have no precharge and settle on their own: 76 µs after the supply is up, when the 16 dB search starts with rst_n released at its minimum, the DAC's output current was within 0.1 of a step of its final value at ss, 85 C, 1.62 V, the slowest point, in a scratch testbench of commit bafd735 (see the note on the settling of the DAC lines), and the trim from a supply ramp from zero of 1 or 10 µs lands on the static search's code at every corner (table below). While rst_n is low the servo amplifier is held in reset, and a start-up branch in mt_ota brings it out of a state with its outputs low, which a supply ramp can leave: from outputs at 0.3 V and cmc at vdd its output common mode settles within 50 mV of vcmi within 3.2 µs at every corner at both supply and both temperature ends (`signoff sim signoff/mastertrim.toml servo_start --corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-40,85`, commit 400e7c7, the circuit of commit 2e754ed; see the note on the held servo amplifier stuck low). The input must be quiet during the trim, because the search trims the DAC to whatever the VGA puts out. The release of rst_n passes through a two-flop synchroniser, and the search starts on the second rising edge of clk after the release. gsel then moves to gain code 0 with the DAC at mid-code, and the first strobe starts on the next falling edge, half a period later, when the VGA has settled for more than nine of its time constants.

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
   * - supply ramp from zero to trim_done, rst_n released 50 µs after the ramp
     - 81.5 µs
     - `make trim-power-up` at tt, ss and ff with ramps of 1 and 10 µs and a 10 ns step cap (commit 2e754ed): code 47 at each corner and ramp, the static search's code at the same +15 mV (`make trim-static`, commit 2e754ed)
   * - clear of the servo after the trim and after a gain change
     - 2 µs
     - sar_bench
   * - servo settled to 1 mV after its release, trimmed against ±15 mV, at tt / ss / ff
     - 58 / 54 to 83 / 42 to 47 µs
     - model, `make settling` (commit a2ee4e6)
   * - servo settled to 1 mV after a gain change from code 0 to 4, ±15 mV at the input, at tt / ss / ff
     - 60 / 56 to 85 / 44 to 49 µs
     - model, `make settling` (commit a2ee4e6)
   * - the same on the transistors with 20 mV at the input, at tt / ss
     - 77.0 / 79.5 µs
     - `make gain-step` (commit 3d19173)

A new code on gain[2:0] after the trim is taken on the next rising edge. The new gain and its stored DAC code are applied together, and the integrator and the injection filter are cleared for two periods. No search runs during reception, because it would trim the DAC to the signal. A low level on rst_n during the trim acts at once and discards the decision of a cut strobe.

4 Electrical characteristics
============================

The figures below come from the CI run of commit 4104f6c on 2026-12-21 (`.ci/run` on a clean clone, 19.6 minutes on 8 cores), unless the source column names a record or another run. In that run all four configurations (signoff/mastertrim.toml, signoff/mt_vga.toml, signoff/mt_dac.toml and signoff/mt_comp.toml) ended SIGNOFF PASS. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low), and a row with a temperature, supply, input common-mode or offset list runs at each of those values at each corner it names. The channel testbenches simulate the three drawn blocks, the VGA core mt_vga, the trim DAC mt_dac and the comparator mt_comp, as their extracted layouts (capacitance only) and every other block as its schematic with estimated wire loads, which the source column calls extracted blocks. The comparator testbench contains the VGA core and the comparator only. The gain code is 4 (16 dB) unless the row names another. A record's figures come from the commit and command in its header.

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
   * - input-referred noise at 1 MHz, source resistance excluded, trimmed against 15 mV, at -40 / 85 C (nV/√Hz)
     - ≤ 8
     - 4.63 / 6.31
     - 4.96 / 6.77
     - 4.27 / 5.84
     - extracted blocks
   * - upper -3 dB frequency at -40 / 85 C (MHz)
     - ≥ 3
     - 20.3 / 19.0
     - 18.8 / 17.3
     - 23.0 / 21.4
     - extracted blocks
   * - high-pass corner at -40 / 85 C (kHz)
     - 1.5 to 6
     - 3.11 / 2.79
     - 2.46 / 2.19
     - 4.07 / 3.68
     - extracted blocks
   * - IM3, two tones at 1.0 and 1.2 MHz of 400 mVppd each at the output, trimmed against 15 mV (dBc)
     - ≤ -45
     - -51.3
     - -48.4
     - -53.9
     - extracted blocks
   * - level of each tone in the IM3 run (Vppd)
     - 0.392 to 0.408
     - 0.4000
     - 0.4000
     - 0.4000
     - extracted blocks
   * - output offset after trim, servo held, ±15 mV at the input, largest of 10 mismatch samples a sign (mV)
     - ≤ 40
     - 7.9
     - 7.6
     - 8.0
     - extracted blocks
   * - supply current, trimmed against 15 mV (µA)
     - ≤ 600 at tt
     - 546.7
     - 420.2
     - 730.4
     - extracted blocks
   * - model f_hp against the transistors' at the same corner (%)
     - ≤ 10
     - 0.81
     - 1.21
     - 0.73
     - model against extracted blocks
   * - input-referred noise at 1 MHz, 27 C, stretch (nV/√Hz)
     - ≤ 6
     - 5.54, met
     - 
     - 
     - extracted blocks
   * - IM3, stretch (dBc)
     - ≤ -55
     - -51.3, missed
     - -48.4, missed
     - -53.9, missed
     - extracted blocks

The supply current is bound at typical only, and the tone testbench prints it at every corner.

4.2 Block limits and the project's own rows
-------------------------------------------

The block limits named in the specification and the rows the project added are given below. A supply and temperature row gives the worst of the four combinations of 1.62 and 1.98 V with -40 and 85 C at each corner. A row at the ends of the input common mode and of the trim gives the worst of its points, and an empty cell is a corner that the row does not run, because the crossings of the input ends put it at least 0.28 dB or 10 mV inside the corners it runs (see the note on crossed corners, section 6).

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
     - 29.8
     - 30.0
     - 29.3
     - extracted blocks
   * - the same at the supply and temperature ends (mV)
     - ≥ 25
     - 28.7
     - 29.3
     - 28.2
     - extracted blocks
   * - comparator offset sigma, 30 mismatch samples (mV)
     - ≤ 5
     - 2.28
     - 2.07
     - 2.36
     - extracted blocks
   * - largest gain error of the five codes at 1 MHz (dB)
     - ≤ 0.5 at tt, ≤ 1.5
     - 0.03
     - 0.07
     - 0.07
     - extracted blocks
   * - OTA phase margin (°)
     - ≥ 60
     - 95.9
     - 92.9
     - 99.9
     - extracted blocks
   * - CMFB phase margin (°)
     - ≥ 45
     - 65.0
     - 63.9
     - 64.5
     - extracted blocks
   * - servo loop phase margin (°)
     - ≥ 60
     - 87.0
     - 87.0
     - 87.1
     - extracted blocks
   * - bias reference current after start-up from a dead state (µA)
     - ≥ 5
     - 9.95
     - 6.60
     - 14.8
     - schematic
   * - largest distance of the held servo OTA's output common mode from vcmi over the last 60 µs of a 150 µs run started with its outputs at 0.3 V and cmc at vdd, 15 mV at the input (mV)
     - ≤ 50
     - 0.71
     - 0.56 / 0.62 at 1.98 V
     - 1.59
     - extracted blocks
   * - VGA tails above saturation at the supply and temperature ends, trimmed against 15 mV (V)
     - ≥ 0.1
     - 0.161
     - 0.151
     - 0.168
     - extracted blocks
   * - the same at 1.62 and 1.98 V, -40 C, input common mode 0.85 V, ±25 mV trimmed (V)
     - ≥ 0.1
     - 
     - 0.106
     - 
     - extracted blocks
   * - IM3 at the supply and temperature ends (dBc)
     - ≤ -45
     - -48.8
     - -48.4
     - -49.1
     - extracted blocks
   * - IM3 at 1.62 V, 85 C, input common mode 0.95 V, ±25 mV trimmed (dBc)
     - ≤ -45
     - 
     - -49.7
     - -48.2
     - extracted blocks
   * - IM3 at 1.62 V, -40 C, input common mode 0.85 and 0.95 V, ±25 mV trimmed (dBc)
     - ≤ -45
     - 
     - -48.0
     - 
     - extracted blocks
   * - input-referred noise at 1 MHz, 85 C, ±25 mV trimmed (nV/√Hz)
     - ≤ 8
     - 6.39
     - 6.86
     - 5.90
     - extracted blocks
   * - input-referred noise from 10 kHz to 1.92 MHz, 85 C, ±25 mV trimmed (µVrms)
     - ≤ 11.1
     - 9.85
     - 10.41
     - 9.28
     - extracted blocks
   * - output offset after trim against one DAC step plus three comparator sigmas, same runs as the trim row (mV)
     - ≤ 16
     - 7.9
     - 7.6
     - 8.0
     - extracted blocks
   * - supply current with the DAC at full magnitude (µA)
     - ≤ 600 at tt
     - 563.1
     - 435.4
     - 748.5
     - extracted blocks
   * - high-pass corner over 10 mismatch samples (kHz)
     - 1.5 to 6
     - 2.55 to 3.37
     - 2.03 to 3.00
     - 3.30 to 4.10
     - extracted blocks

4.3 Further figures
-------------------

The figures below are printed by the same testbenches or the records and carry no limit. The noise at the DAC's full magnitude was run with ±35 mV at the input (`signoff sim signoff/mastertrim.toml noise --corner C --at temp=85 --at vos_in_mv=35,-35`, commit 2988373, with the first drawing of the VGA core extracted and the DAC and the comparator as schematics), which leaves about 5 mV untrimmed, 10 mV beyond the specified ±25 mV. Both signs agree to 0.0001 nV/√Hz. At ss its band figure exceeds the 11.1 µVrms that the band row holds at ±25 mV.

.. list-table::
   :header-rows: 1
   :widths: 40 17 17 17 9

   * - figure
     - tt
     - ss
     - ff
     - source
   * - gain of codes 0 to 4 at 1 MHz (dB)
     - 0.02, 3.97, 7.98, 11.99, 16.00
     - -0.01, 3.93, 7.95, 11.98, 16.00
     - 0.07, 4.01, 8.00, 12.00, 16.02
     - extracted blocks
   * - output common mode at -40 / 85 C, trimmed against 15 mV (V)
     - 1.154 / 1.037
     - 1.014 / 0.907
     - 1.290 / 1.151
     - extracted blocks
   * - output common mode at 1.62 and 1.98 V, -40 and 85 C, trimmed against 15 mV (V)
     - 0.883 to 1.307
     - 0.907 to 1.318
     - 0.842 to 1.290
     - records/headroom.txt
   * - change of the output common mode per volt of supply (V/V)
     - 0.85 to 0.86
     - 0.84 to 0.86
     - 0.85 to 0.86
     - records/headroom.txt
   * - largest move of the output common mode with the DAC at full magnitude, over the trim_range points (mV)
     - 0.59
     - 0.81
     - 0.54
     - extracted blocks
   * - in-band peaking of the servo loop (dB)
     - 0.35 to 0.37
     - 0.35 to 0.36
     - 0.36 to 0.37
     - extracted blocks
   * - injection gates' common mode less the input's, nominal / over 10 mismatch samples (mV)
     - 0.7 to 1.0 / -9.3 to 11.7
     - 0.6 to 0.8 / -10.1 to 12.7
     - 0.8 to 1.7 / -7.9 to 11.8
     - extracted blocks
   * - input-referred noise at 10 kHz, 85 C, trimmed against 15 / ±25 mV (nV/√Hz)
     - 20.5 / 29.1
     - 20.5 / 29.8
     - 20.8 / 28.4
     - extracted blocks
   * - input-referred noise at 85 C at the DAC's full magnitude (codes 63 and 0), at 1 MHz (nV/√Hz) / from 10 kHz to 1.92 MHz (µVrms)
     - 6.57 / 10.80
     - 7.04 / 11.35
     - 6.11 / 10.23
     - noise, see above
   * - IM2 in the IM3 run, trimmed against 15 mV (dBc)
     - -45.4
     - -42.5
     - -48.2
     - records/iip2.txt
   * - IIP2 in 50 Ω, trimmed against 15 mV / no offset (dBm)
     - 25.5 / 62.1
     - 22.6 / 55.8
     - 28.3 / 58.0
     - records/iip2.txt
   * - CMRR at 1 MHz, trimmed against 15 mV, nominal / worst of 10 mismatch samples (dB)
     - 31.7 / 27.6
     - 30.6 / 25.6
     - 31.9 / 31.0
     - records/rejection.txt
   * - PSRR at 1 MHz, trimmed against 15 mV, nominal / worst of 10 mismatch samples (dB)
     - 59.8 / 54.8
     - 58.3 / 52.9
     - 58.5 / 57.3
     - records/rejection.txt
   * - source level beyond the small-signal gain in the IM3 runs (compression_db, dB)
     - 0.063 to 0.099
     - 0.067 to 0.108
     - 0.058 to 0.099
     - extracted blocks
   * - output offset before trim, ±15 mV at the input, 10 mismatch samples a sign (mV)
     - -100.2 to 99.7
     - -99.2 to 100.1
     - -101.6 to 99.4
     - extracted blocks
   * - DAC code after trim, +15 mV / -15 mV
     - 45 to 49 / 13 to 16
     - 45 to 49 / 13 to 17
     - 45 to 49 / 12 to 16
     - extracted blocks
   * - largest excursion of the DAC sink line during the trim, a spike of about 20 ns after a bit is released (mV)
     - 5.94
     - 4.62
     - 7.42
     - extracted blocks
   * - comparator decision time (ns)
     - 2.0 to 3.4
     - 4.6 to 6.0
     - 1.6 to 3.0
     - extracted blocks
   * - OTA tail above saturation (V)
     - 0.50
     - 0.40
     - 0.58
     - extracted blocks

The untrimmed input-referred offset, taken as the offset before trim over the 16 dB gain of the corner less the applied ±15 mV and averaged over the two signs of each sample, has a standard deviation of 0.43 mV over the 30 samples, and its largest value is 1.09 mV (ff, sample 5).

IM3 at 400 mVppd a tone and the 1 dB compression point of the differential output amplitude at each gain code are given below (`make gain-codes`, records/gain_codes.txt, commit e4830c8). Each code is trimmed against 15 mV. At low gain the degeneration is large and the input swing for the same output is up to six times that at 16 dB, so the input pair's own curvature sets IM3 and compression. The specification binds IM3 at 16 dB only.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16 16

   * - gain code
     - IM3 tt
     - IM3 ss
     - IM3 ff
     - 1 dB compression tt
     - 1 dB compression ss
     - 1 dB compression ff
   * - 0 (0 dB)
     - -38.6 dBc
     - -33.6 dBc
     - -43.5 dBc
     - 0.56 Vpk
     - 0.45 Vpk
     - 0.70 Vpk
   * - 1 (4 dB)
     - -44.8 dBc
     - -40.5 dBc
     - -48.6 dBc
     - 0.77 Vpk
     - 0.63 Vpk
     - 0.91 Vpk
   * - 2 (8 dB)
     - -49.7 dBc
     - -46.0 dBc
     - -53.0 dBc
     - 0.98 Vpk
     - 0.82 Vpk
     - 1.11 Vpk
   * - 3 (12 dB)
     - -52.0 dBc
     - -48.9 dBc
     - -54.9 dBc
     - 1.11 Vpk
     - 0.95 Vpk
     - 1.23 Vpk
   * - 4 (16 dB)
     - -51.3 dBc
     - -48.4 dBc
     - -53.9 dBc
     - 1.10 Vpk
     - 0.95 Vpk
     - 1.25 Vpk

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
     - 4.55 / 6.24
     - 4.88 / 6.70
     - 4.19 / 5.77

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

The model testbench (the command bench model of signoff/mastertrim.toml) takes every parameter from block simulations at the corner it runs at. Its block decks and its channel run include the same cell netlist from signoff. At commit 4104f6c that netlist holds the drawn blocks mt_vga, mt_dac and mt_comp as their extracted layouts (capacitance only) and mt_vga_bias, mt_bias, mt_ota, mt_cmfb and mt_integ as their schematics with estimated wire loads. The mt_vga runs hold the core with its bias leaves (mt_vga_bias, mt_bias), the servo in reset as its load, the DAC at zero magnitude, the comparator and 2 pF a side, and drive it through 500 Ω and 2 pF a side. Each parameter comes from the block simulation given below.

.. list-table::
   :header-rows: 1
   :widths: 22 33 45

   * - parameter (printed as)
     - block simulation
     - extraction
   * - gain of each code (gain_g0 to gain_g4)
     - mt_vga, .ac from 1 kHz to 1 GHz at each code
     - gain of a linear fit from 100 kHz to three times the -3 dB frequency; only code 4's fit must give two real poles, because at ss the degeneration switches put a zero near the second pole at code 0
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
     - mt_vga .noise from 100 Hz to 10 MHz at code 4, source resistors noiseless, the DAC trimmed against 15 mV of input offset on operating points with the servo held (noise_dac_code, noise_residual_mv)
     - fit of S = w² + f1²/f from 100 kHz to 2 MHz, flicker density at 1 Hz (see the note on channel model noise with the DAC trimmed)
   * - cubic term (cubic_per_v2)
     - mt_vga at code 4 with the input ramped from -70 to +70 mV and back at 5 mV/µs, the two ramps averaged at 29 levels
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

The model testbench simulates the model in ngspice (.ac from 10 Hz to 100 MHz at code 4) and takes its corner 3 dB below the gain at 1 MHz, as the ac testbench does. It then runs the ac testbench's deck on the whole channel at the same corner and temperature, trimmed against 15 mV. The figures that it printed at commit 4104f6c, stored in model/parameters_tt.txt, _ss and _ff by `make model-parameters`, are given below, with A·k/(2π·R·C) at code 4 for comparison.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - model f_hp (kHz)
     - transistors' f_hp (kHz)
     - difference (%)
     - A·k/(2π·R·C) (kHz)
   * - tt (1.8 V, 27 C)
     - 2.916
     - 2.940
     - 0.81
     - 3.06
   * - ss (1.62 V, -40 C)
     - 2.430
     - 2.460
     - 1.21
     - 2.55
   * - ff (1.98 V, 85 C)
     - 3.656
     - 3.683
     - 0.73
     - 3.84

The transistors' corner lies about 4 % and the model's about 5 % below the formula's value at every corner, because of the injection filter's pole. The parameters printed at the three corners in the same runs are given below. The noise testbench's figures in the table come from the CI run named in section 4. The parameter sets keep the DAC code of the noise run but not the residual that it leaves.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - parameter
     - tt
     - ss
     - ff
   * - gain of codes 0 to 4 (V/V)
     - 0.996, 1.585, 2.519, 3.990, 6.338
     - 0.992, 1.581, 2.514, 3.987, 6.345
     - 1.003, 1.592, 2.521, 3.990, 6.346
   * - poles (MHz)
     - 21.6, 107.8
     - 19.8, 106.8
     - 24.3, 108.3
   * - injection ratio k
     - 0.06337
     - 0.06335
     - 0.06400
   * - integrator R (MΩ), C (pF)
     - 0.991, 21.06
     - 1.060, 23.62
     - 0.903, 18.63
   * - filter R (MΩ), C (pF)
     - 0.165, 16.25
     - 0.177, 18.29
     - 0.151, 14.32
   * - white noise (nV/√Hz), flicker at 1 Hz (µV/√Hz)
     - 5.41, 1.17
     - 4.82, 1.19
     - 5.69, 1.22
   * - model noise at 1 MHz against the noise testbench at the corner's temperature (nV/√Hz)
     - 5.53 / 5.54
     - 4.97 / 4.96
     - 5.82 / 5.84
   * - DAC code of the noise run
     - 47
     - 47
     - 47
   * - cubic term (1/V²)
     - 0.086
     - 0.118
     - 0.064
   * - output common mode (V)
     - 1.092
     - 1.014
     - 1.150
   * - DAC step at the output (mV)
     - 6.13
     - 6.18
     - 6.13

6.3 Long runs
-------------

The long runs take the parameter sets that the model testbench printed at tt, ss and ff, stored in model/parameters_tt.txt, _ss and _ff by `make model-parameters` (commit 4104f6c). Their results are kept in model/results/ with the command and commit that made them, and are not part of CI.

`make settling` releases the integrator after 10 µs in reset with +15 mV and -15 mV at the input, once with the DAC at zero magnitude and once trimmed. The trimmed runs apply the residual that the SAR search leaves with an ideal comparator and a DAC that is linear in the printed step. A third pair of runs starts at code 0 with its stored code, lets the servo settle for 3 ms, then moves to code 4 with its stored code and clears the integrator and the filter for 2 µs, as mt_ctrl does. Each run is followed for 2 ms after the event. The differential output offset after the event is given below at tt (model/results/settling.txt, commit a2ee4e6), and the time to settle below 1 mV at each corner (settling_ss.txt and settling_ff.txt, same commit).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 14 16

   * - case
     - input offset
     - at 1 µs
     - at 10 µs
     - at 100 µs
     - below 1 mV after, tt
     - below 1 mV after, ss / ff
   * - release, DAC at zero magnitude
     - ±15 mV
     - ±94.7 mV
     - ±82.1 mV
     - ±13.2 mV
     - 227 µs
     - 272 / 181 µs
   * - release, trimmed (code 47)
     - +15 mV
     - 3.07 mV
     - 2.67 mV
     - 0.43 mV
     - 58 µs
     - 54 / 47 µs
   * - release, trimmed (code 15)
     - -15 mV
     - 3.03 mV
     - 2.63 mV
     - 0.42 mV
     - 58 µs
     - 83 / 42 µs
   * - code 0 to 4 (codes 34 to 47)
     - +15 mV
     - 3.08 mV
     - 2.77 mV
     - 0.45 mV
     - 60 µs
     - 56 / 49 µs
   * - code 0 to 4 (codes 28 to 15)
     - -15 mV
     - 3.04 mV
     - 2.73 mV
     - 0.44 mV
     - 60 µs
     - 85 / 44 µs

The settling follows the residual that the search leaves, so it is longest where the residual is largest, at ss with -15 mV (3.73 mV at the release).

The same gain step was run on the transistors by `make gain-step` at tt and ss (records/gain_step_tt.txt and gain_step_ss.txt, commit 3d19173), with 20 mV at the input so that the servo holds nearly a whole DAC step at 0 dB. The output offset was 4.5 and 3.6 mV 1 µs after the step at tt and ss, 4.0 and 3.3 mV after 10 µs, and fell below 1 mV after 77.0 and 79.5 µs.

`make spectrum` drives two tones at 1.0 and 1.2 MHz at code 4 with the servo running and no input offset. Each tone is set to 400 mVppd at the output from the fitted gain and poles with the cubic term's compression added back. The run is 400 µs long, and a rectangular FFT of 200 to 400 µs on a 2 ns grid gives 5 kHz bins. Both tones read 0.400 Vppd and IM3 reads -51.5 dBc (model/results/spectrum.txt, commit f3924da), against -51.6 dBc from the transistors at tt with no offset (records/iip2.txt, commit e4830c8) and -51.3 dBc with 15 mV trimmed (section 4, and the im3 run of `make plots` at commit 680213c). model/results/spectrum.csv holds every bin up to 3 MHz in dBc against the 1.0 MHz tone.

6.4 Planted faults
------------------

tests/faults/integ_resistor_length.patch draws the integrating resistors R1 and R2 of mt_integ at L = 249 µm instead of 995 µm, as if the length of a 250 kΩ resistor had been entered. signoff applies it to a copy, runs `make netlist` and expects the hp_corner row to fail, which it did in the CI run. The figures of this patch come from a patched clone of commit 3fbd43d and its CI run, before the changes of the later review. The figures at tt with and without the patch are given below (`signoff sim` of the ac and model testbenches in a patched clone of commit 3fbd43d, and the CI run).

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

tests/faults/servo_cm_reference.patch wires the common-mode reference of mt_servo to vtail, the tail bias line beside it, instead of vcmi in spice/mt_channel_core.spice. The servo's CMFB then holds the injection gates near vtail, the injection pair carries far less current and the channel's corner falls. The model's block runs wire mt_servo themselves and never read mt_channel_core, so the model keeps its corner and only the model row can see the slip. signoff expects the model_hp_corner row to fail, which it did in the CI run named in section 4, at 1026 to 1260 % over the corners. The figures at tt are given below (the CI run without the patch, and `signoff sim signoff/mastertrim.toml model --corner tt` in a patched clone of commit 3ff3c81, whose circuit is that of the CI run, with it).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - without the patch
     - with the patch
   * - model f_hp
     - 2.917 kHz
     - 2.917 kHz
   * - transistors' f_hp at 27 C
     - 2.941 kHz
     - 0.214 kHz
   * - difference
     - 0.83 %
     - 1260 %

6.5 Limits of the model
-----------------------

The model has no temperature or supply dependence of its own, and each corner has its own parameter set. The output is an ideal source, so the output impedance and the next stage's load enter only through the fitted poles. The integrator is ideal, so the residual offset and finite gain of the servo OTA are not modelled. The cubic term is fitted at DC at code 4 and has no even-order term, so the model gives no second-order products. Noise is silent in a transient run, as for every ngspice device.

7 Plots
=======

The plots below are drawn by tools/plots.py from the output files of the testbenches and the model runs that `make plots` starts at tt. They were made at commit 680213c (`make plots`), whose circuit is that of commit 4104f6c, with the start-up branch in mt_ota and with mt_vga, mt_dac and mt_comp drawn and extracted (capacitance only). It is the circuit of the CI run named in section 4. The runs' folders under build/ are not kept.

.. figure:: plots/gain.png

   Gain of each code against frequency at tt, with the output common mode of each code (curves testbench, .ac on the channel with the drawn blocks extracted, 15 mV at the input trimmed).

.. figure:: plots/noise.png

   Input-referred noise density at 16 dB at tt, source resistors noiseless (curves testbench, .noise, drawn blocks extracted). It rises towards low frequencies, and the specification holds the value at 1 MHz.

.. figure:: plots/two_tone.png

   Output spectrum of the im3 testbench at tt, two tones of 400 mVppd at 1.0 and 1.2 MHz at the output, 15 mV at the input trimmed, from a rectangular FFT of its 10 µs window (drawn blocks extracted). The second-order products at 0.2 and 2.2 MHz read about -45 dBc (-45.5 dBc for the larger and IIP2 25.5 dBm in this run), and no row of the specification bounds them.

.. figure:: plots/trim.png

   Differential output during the trim at tt with +15 and -15 mV at the input (trim testbench, mt_ctrl in d_cosim, drawn blocks extracted). The testbench starts from the channel's operating point and releases rst_n at 10 µs, the five gain codes are searched in turn, and 16 dB is applied at trim_done, 31.5 µs after the release.

.. figure:: plots/settling.png

   Output offset on the model after the release of the integrator with 15 mV at the input, untrimmed and trimmed, and after a gain change from code 0 to code 4 with the stored codes and the servo cleared for 2 µs (`make settling` within `make plots`, parameters printed by the model testbench at tt at commit 4104f6c).

8 Layout of the VGA core
========================

The VGA core mt_vga is drawn by layout/mt_vga.tcl in Magic as a common-centroid array with dummies: the input pair of 16 units a side, the injection pair of one unit a side, the split tails, the degeneration array with its switches and the res_high_po loads. The CI run named in section 4 found it DRC clean and matching its schematic in LVS, and extracted it with capacitance only for every channel testbench. Its area is 16,127 µm², and its extracted wiring adds 1,174 fF (the CI run named in section 4). The wire resistance is not extracted by the sign-off. `make rc-record` extracts it with Magic's extresist and runs the tone and noise testbenches with it against the capacitance-only netlist (records/rc_record.txt). The planted fault tests/faults/vga_injection_gate.patch wires the gate of the inp side's injection unit to injn and must turn LVS, which it did.

.. figure:: mt_vga_layout.png

   Layout of mt_vga drawn from build/layout/mt_vga.gds by layout/plot_layout.py (`make layout-png`).
