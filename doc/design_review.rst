.. ----------------------------------------------------------------------------
.. design_review.rst      plan review findings and their cover
.. ----------------------------------------------------------------------------

=============================
Mastertrim plan review record
=============================

1 Findings
==========

The plan of the channel was reviewed before design by reviewers who had no part in it, and a second review of the plan followed. Each finding that held is listed below with the fix made in the circuit or the logic, and with the testbench or test that covers it. Figures come from the first full sign-off run named in section 5, on the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix in the design
     - cover and figure
   * - R1
     - high
     - A 35 µA trim DAC into 3.8 kΩ reaches about ±21 mV at the input at 27 C and ±16 mV at ss and -40 C, short of the ±25 mV range.
     - Sign-magnitude steering so that zero magnitude draws nothing, and a full scale of 74 µA at typical, because the loads came out below 3.8 kΩ and the reference falls to 66 % of its typical value at ss and -40 C.
     - trim_range at every corner: 30.6 mV worst (ss), 46.4 mV best. trim at every corner with mismatch and ±15 mV: 12.6 mV worst of 60 mismatch runs (tt, +15 mV), against 40 mV.
   * - R2
     - high
     - With constant-gm bias the VGA output common mode rises to about 1.0 to 1.4 V when cold, where a PMOS input pair in the servo OTA has no headroom.
     - mt_ota has an nfet_01v8_lvt input pair in weak inversion and a tail re-referenced locally for a low saturation voltage. The tail is saturated at the common mode that the VGA delivers at every corner, but not at exactly 0.5 V when cold (see the note on OTA tail headroom).
     - loops at every corner: OTA margin 92.9° worst (ss), tail margin 0.41 V worst (ff). ac at both temperature ends: f_hp 2.39 to 4.15 kHz.
   * - R3
     - medium
     - The gain equation left out gmb, the injection device and ro, so the codes land 1.3 to 2.2 dB low.
     - The degeneration array was fitted from the ac testbench with every load on the output and each switch's on-resistance counted.
     - tone: gain error 0.06 dB at tt, 0.91 dB (ff) worst over the corners.
   * - R4
     - medium
     - A trim found at one gain is wrong at another, because the DAC's correction is fixed in output volts.
     - mt_ctrl trims all five gain codes after reset and stores the codes. A gain change loads the stored code and clears the integrator, with no new search (see S2).
     - sar_bench (tests/ctrl/sar_bench.sv): a gain change during the trim and after it, with the stored code loaded and no strobe, codes 5 to 7, servo_hold. The trim testbench logs the code found at 16 dB.
   * - R5
     - medium
     - A fast supply ramp couples onto the mirror gates and starts a bias whose start-up branch is open, and a start-up that never turns off passes a minimum-only row.
     - The startup testbench starts three bias copies: two from a dead state with the supply up (p-side nodes at the supply, and every node at 0 V) and one on a 1 ms ramp. It prints the start-up branch current after settling.
     - startup at every corner: iref 6.60 µA worst (ss), start-up branch below 3 pA after settling. The planted fault (start-up device's source on the wrong rail) turns the row at every corner.
   * - R6
     - medium
     - The run time of CI was estimated without the planted faults and without a measured trim run.
     - The fault is aimed at the short startup testbench. One trim run at ss was timed before the rest of CI was written.
     - One trim run at ss: 27 CPU seconds. Whole run: 5 min 18 s of wall time and 39 CPU minutes on 8 cores, with the planted fault (README section 4).
   * - R8
     - high
     - d_cosim outputs sit at 0 V at every operating point, and a second analysis in one run leaves them there, so benches built on an operating point would run at gain code 0 with the DAC at an end.
     - Every testbench but trim drives the control nets from static sources at the buffer inputs and reads each buffered net back after its operating point, stopping with an error when one is wrong. The trim testbench runs one transient.
     - Read-back in tone, ac, noise, im3, trim_range and loops; trim at every corner.
   * - R9
     - medium
     - The noise budget used γ of 0.8 where the kit gives 1.4 to 2.3, which leaves little margin at ss and 85 C.
     - Input pair at 220 µA a side, the noise testbench prints its largest contributors by device and by block.
     - noise at both temperature ends of every corner: 7.19 nV/√Hz worst (ss, 85 C).
   * - R10
     - low
     - The injection ratio k moves by about 14 % for each 10 mV between the injection gates' common mode and the input's, so a 7 mV CMFB error uses the model's whole agreement allowance.
     - mt_cmfb has a mirror load with a high-impedance output, and mt_vga senses the input common mode for the CMFB reference.
     - ac prints inj_cm_error_mv: 1.43 mV worst (ff, 85 C).
   * - R7
     - low
     - A binary search leaves up to one step, not half a step.
     - The offset budget counts one step.
     - trim with mismatch: 12.6 mV worst of 60 mismatch runs (tt, +15 mV), against 40 mV.
   * - S1
     - medium
     - At ss, 1.62 V and 85 C the input pair has about 0.2 V of Vds at rest, and the ±0.2 V swing of two tones drives it into triode. The IM3 row alone never pairs that supply with 85 C.
     - Wider input units with lower loads cut the load drop (see the note on VGA headroom at ss and 85 C). An own row runs IM3 at -40 and 85 C at each process corner.
     - im3_temperature_ends: -47.6 dBc worst (ss, -40 C), -50.4 dBc at ss and 85 C.
   * - S2
     - medium
     - A gain change during reception runs the SAR on the received signal and leaves a code that cancels up to 200 mV of signal.
     - At power-up, with the input quiet, all five gain codes are trimmed and stored. A gain change loads the stored code (same change as R4).
     - Icarus test of mt_ctrl: no strobe after trim_done, the stored code at the new gain.
   * - S3
     - medium
     - Noise and supply current pass with the DAC at zero magnitude, a state that a trimmed channel leaves.
     - The noise and tone testbenches apply 15 mV of static input offset and search the DAC code that cancels it before they measure.
     - noise with the DAC trimmed: 7.19 nV/√Hz worst (ss, 85 C). tone supply current trimmed: 558.6 µA at tt.

2 Review of the first channel
=============================

The first channel was reviewed as a whole, with every testbench also run at the supply, temperature and passive crossings that the specification's ranges allow. Each finding below was seen on the channel before the changes it names. The figures in the last column come from the full sign-off run named in section 5, with the drawn core of mt_vga extracted, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix in the design
     - cover and figure
   * - R11
     - serious
     - IM3 at ff, 1.62 V and 85 C read -34.1 dBc. The tails followed the constant-gm reference, whose current goes as 1/(µ·R²), so the load drop grew by about 40 % over typical and the outputs sat at 0.64 V. The split tails kept only 0.03 to 0.09 V above saturation.
     - The tail replica in mt_vga_bias is fed by the Vgs of an nfet_01v8 forced across res_high_po plus a copy of the beta multiplier's current. At 1.62 V the load drop then spans 0.67 to 0.87 V over every process, temperature and resistor corner, against 0.59 to 0.98 V before (operating points of the untrimmed channel at 16 dB). The tails moved to L=1 over 80 mV source resistors. Both shares were later scaled to 0.93, so that the trimmed outputs keep headroom at ff, 1.62 V and 85 C (see the note on VGA headroom with the trim applied).
     - im3_supply_temperature_ends: -47.3 dBc (ff temp=85 vdd=1.62) worst. vga_tail_margin at both supply and temperature ends: 0.134 V (ss temp=-40 vdd=1.98) worst. ac prints out_cm_v, 0.891 to 1.280 V over the corners and temperature ends. noise: 7.69 nV/√Hz (ss temp=85) worst.
   * - R12
     - medium
     - The im3 and loops testbenches ran with no input offset, where the DAC draws nothing and the outputs have the most headroom.
     - Both apply 15 mV of static input offset and search the DAC code that cancels it, as noise and tone do.
     - im3: -48.6 dBc (ss) worst over the corners. loops: OTA 92.8°, CMFB 64.3°, servo 87.0° worst.
   * - R13
     - medium
     - The SAR landed one code off the static search at tt with +15 mV (43 against 44). Saving vbn in the trim testbench showed an 11 mV kick at each DAC trial on the line that also biases the VGA tails, with a settling time constant near 2.3 µs against 0.5 µs before each decision.
     - The DAC has its own reference line (vdac) from mt_vga_bias, filtered by 100 kΩ and 40 pF. Its units are W=1 L=2.2 for a quarter of the gate charge, with charge-compensating devices on each bit. Mid-code still draws nothing.
     - trim prints vbn_kick_mv (0.0006 mV worst) and vdac_kick_mv (0.64 mV worst). Without mismatch the SAR lands on the static search's code at tt, ss and ff at both signs: 46 for +15 mV and 16 for -15 mV, with the same residual at the output to 0.03 mV (3.90, 4.48 and 4.73 mV for +15 mV, 2.45, 1.79 and 1.59 mV for -15 mV). Runs of 2026-12-20 on commit 0f8853c. At 9235af1, before the tail mirrors were scaled, the SAR was one code off at ss (see the note on the DAC's reference kick).
   * - R14
     - medium
     - The ac testbench took both -3 dB points from a gain peak 0.8 to 1.1 dB above the 1 MHz gain, so hp_khz was the passband's -2 dB point.
     - Both corners are taken 3 dB below the gain at 1 MHz, and the peak is printed as peaking_db. With the R20 repair the injection filter's resistors were shortened to 333 kΩ, which moves its pole to about 60 kHz and cuts the peaking to about 0.35 dB (see the note on the injection filter pole).
     - hp_corner: 2.12 to 3.94 kHz over the corners and temperature ends. hp_corner_mismatch: 2.01 to 3.98 kHz over all 30 samples. In the CI run of 0d710ef the 30th (ss, seed 5) found no operating point; see R18. peaking_db: 0.30 to 0.42 dB, and 0.75 to 1.02 dB with the 1 MΩ filter in the run of 0f8853c.
   * - R15
     - minor
     - The comparator testbench set its input common mode at vdd - 0.8 V, 0.82 V at ss and 1.18 V at ff, where the channel presents about 1.0 V.
     - The testbench solves the VGA with its bias at 16 dB and puts the comparator's input common mode at the VGA's output common mode, within 8 mV of the whole channel's at tt. The SR latch's starting state is held with .ic.
     - comparator_offset: sigma 2.17 mV (ff) worst of 30 samples a corner, at a common mode of 0.91 to 1.20 V.
   * - R16
     - minor
     - The supply-current row was measured with the DAC trimmed against 15 mV. At full magnitude the channel drew about 601 µA at tt.
     - The VGA tails carry 7 % less current after the R11 repair and the DAC's full scale is 59 µA with its new units. The tone testbench also drives the DAC to full magnitude.
     - supply_current_full_scale: 562.5 µA at tt. supply_current: 530.1 µA at tt.
   * - R17
     - minor
     - Wire loads were estimated inside the leaf cells only, not on the nets joined at the SPICE levels.
     - tools/wireload.py adds 10 fF for each block pin past the first on every net joined at mt_servo, mt_channel_core and mt_channel, in build copies that the testbenches include. The product SPICE read by LVS is unchanged.
     - Every channel testbench. tests/test_wireload.py checks a known answer and two garbled netlists.
   * - R18
     - minor
     - At ss, 1.98 V and -40 C one operating point in each of ac, im3, loops and trim_range failed gmin and source stepping and fell back to a transient solution, which left the injection gates at 0.64 V.
     - Starting points on the servo, the DAC, the bias lines and the comparator latch, in one set in the channel fixture, and a 1 TΩ shunt on every node (rshunt). Every channel testbench, trim_range too, turns the transient fallback off, so an operating point that cannot be found ends the run.
     - Of the CI run's 244 testbench run logs none holds a transient operating point and none ended without one. 71 still use gmin stepping and two (trim_range at tt and ff, 1.98 V, -40 C) also source stepping, which end in a true DC solution (see the notes on operating points of the channel testbenches and on the operating point of one ac mismatch sample). In the CI run of 0d710ef one ac mismatch sample at ss (seed 5) found no operating point; with the shunt it does.
   * - R19
     - medium
     - rst_n entered mt_ctrl unsynchronised, and the strobe rose as soon as rst_n was released while clk was low, in the same instant that gsel fell from the pins' code to gain code 0. The comparator judged the sign bit of code 0 on the unsettled 16 dB output. The trim testbench releases rst_n 2 ns after a falling edge, which is this case, and a release just before a rising edge gave a runt strobe. sar_bench counted 105 failures in 253 cases on the unrepaired logic, 16 of them wrong codes at gain code 0 where the output offset changes sign between 16 and 0 dB.
     - rst_n is asserted asynchronously and released through two flops on the rising edge. The search starts on the second rising edge after the release with gsel at gain code 0, so every strobe is a whole low half-period that begins half a period after gsel and the trial code last changed (see the note on the SAR strobe at the release of rst_n).
     - sar_bench: releases at 13 points of the clock period, each strobe checked for its length, the time since gsel and the DAC code changed, and the code being trimmed. sar_reset: no unknown output. trim at ±15 mV: trim_done 31.5 µs after the release.
   * - R20
     - medium
     - On a gain change int_rst cleared the integrating capacitors for 2 µs, but the filter to the injection gates (1 MΩ, 8 pF) kept most of the old correction. In the gain step testbench at tt, with 20 mV at the input so that the servo holds nearly a whole DAC step at 0 dB, the gates kept -83.5 of -93.8 mV 1 µs after a step from code 0 to code 4, and the output offset was -31.6 mV at 1 µs and -6.6 mV at 10 µs.
     - A transmission gate of nfet_01v8_lvt and pfet_01v8_lvt across injp and injn closes with int_rst, so the clear also removes the filter's differential charge. A first gate of standard-threshold devices hardly conducted at ss, 1.62 V and -40 C. The filter resistors are now 333 kΩ (see the note on the servo clear on a gain change).
     - gain step testbench (`make gain-step`, records/gain_step_tt.txt): 3.6 mV at 1 µs and 3.2 mV at 10 µs after the step, the 16 dB code's residual. The model's settling record (`make settling`): after the same step with ±15 mV, 3.3 mV at 1 µs and below 1 mV after 66 µs.

3 Review of the signed-off channel
==================================

The channel of the CI run of commit 3fbd43d was reviewed at conditions that its testbenches did not reach: the trim near its full range, the input common mode at the ends of the pin table's 0.9 ± 0.05 V, and the drawn core's wire resistance (R21 to R31). A second review of the repair plan followed (R32 to R36). Each finding is listed below with its failing case, the fix and its cover. The failing cases are the reviewers' figures. A cover's figure comes from the CI run named in section 5 unless the entry names another run. R23 and R24 concern the wiring of the drawn core and were repaired by the layout work that followed, which relaid the core and drew the DAC and the comparator; their covers come from the CI runs of commits 57ed2a6 and afbfaa9 and from records/rc_record.txt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix in the design
     - cover and figure
   * - R21
     - serious
     - Noise at ss and 85 C with the trim near full magnitude read 8.10 nV/√Hz at +28 mV (code 60) and 8.12 at -28 mV (code 2), against 8, because the DAC's noise grew from 6.3 to 12.2 nV²/Hz. At ±25 mV the same figures interpolate to 7.96 to 8.03.
     - Push-pull DAC (R33) of nfet_01v8_lvt sinks W=1 L=16 and pfet_01v8_lvt sources W=3 L=6, 0.95 µA each, with a reference diode of four sink units. The DAC's share of the noise at ss, 85 C with 15 mV trimmed fell from 6.33 to 1.40 nV²/Hz (see the notes on the push-pull trim DAC and on noise over the band and at the ends of the trim range).
     - noise_trim_ends, 85 C, ±25 mV, every corner: 6.39, 6.86 and 5.91 nV/√Hz at tt, ss and ff with the worse sign, against 8. At the DAC's full magnitude (codes 63 and 0) at 85 C: 6.57, 7.04 and 6.11 nV/√Hz at tt, ss and ff with either sign, and 10.80, 11.35 and 10.23 µV over the band (`signoff sim signoff/mastertrim.toml noise --corner C --at temp=85 --at vos_in_mv=35,-35`, commit 2988373, whose circuit is that of the CI run). The band figure at ss exceeds the 11.1 µV of the band row there, 10 mV beyond the specified range with about 5 mV left untrimmed (datasheet, section 4.3).
   * - R22
     - serious
     - IM3 at ff, 1.62 V, 85 C read -43.5 dBc with +28 mV trimmed and -43.0 dBc with 15 mV trimmed and the input at 0.95 V, against -45. The output common mode was 0.814 V. Run before the repair at the input ends, the im3 testbench read -38.6 dBc there with 25 mV trimmed (commit cacb5b3).
     - The push-pull DAC leaves the output common mode where it is (0.77 mV at most at full magnitude, cm_shift_mv of trim_range). The VGA got tails of 50 fingers W=12 L=1.5, 7 % more tail current, loads cut by 10 % and its degeneration refitted, which also restored the tails' margin at ss, -40 C with the input at 0.85 V (see the note on VGA headroom at the ends of the input common mode and the trim).
     - im3_input_ends_hot (ss, ff; 1.62 V, 85 C, 0.95 V, ±25 mV): -48.2 dBc worst (ff, +25 mV), -49.7 dBc at ss. im3_input_ends_cold (ss; 1.62 V, -40 C, 0.85 and 0.95 V, ±25 mV): -47.96 dBc worst (0.95 V, +25 mV). vga_tail_margin_input_ends (ss; 1.62 and 1.98 V, -40 C, 0.85 V, ±25 mV): 0.106 V worst (1.98 V, -25 mV), 0.114 V at 1.62 V. The points come from `make crossings` extended to vcm_in and vos_in_mv, and the note on crossed corners, section 6, lists what was left out and why.
   * - R23
     - serious
     - Wire resistance of the drawn core, which the capacitance-only extraction cannot show: with resistance extracted, code 4 read 14.65 dB against 15.83 and the noise at ss, 85 C 8.35 nV/√Hz, with a systematic offset of +1.16 mV.
     - The core was relaid (see the notes on the relayout for wire resistance and on the core's floorplan): each switch between its two resistor heads in its section's row, switches as stacks of fingers of at most 10 µm, sp, sn, tp and tn on metal4 and metal5 spines tapped at the same height by both heads of each resistor, and the tail resistors on a 2 µm ground bus that carries the vss port, where the replica in mt_vga_bias is grounded too. `make rc-record` extracts every drawn block with resistance (Magic's extresist) and runs the tone testbench at tt and the noise testbench at ss and 85 C against the capacitance-only netlists. Magic adds the poly contacts of each resistor head, whose end resistance the kit's res_high_po model already holds, so the record also runs each netlist with those contacts at 1 mOhm and judges that run.
     - records/rc_record.txt of commit f4c89fb, mt_vga with resistance against the capacitance-only channel (tone at tt, noise at ss and 85 C), with the heads counted once: gain of codes 0 to 4 within 0.084 dB (limit 0.1), noise +0.071 nV/√Hz (limit 0.2), systematic output offset 0.059 mV (limit 0.2). With the extraction as Magic gives it, codes 3 and 4 lose 0.126 and 0.127 dB and miss by 0.027 dB, the noise rises by 0.105 nV/√Hz and the offset is 0.19 mV in that build and 1.28 mV in the build of b1e7822 (see the note on the relayout for wire resistance). `make rc-record` with all three drawn blocks was started at commit 5b20e9d and had not ended when this record was written. Of its finished runs, mt_comp alone with resistance moved the gains by 0.0001 dB, the noise by less than 0.0001 nV/√Hz and the offset by less than 0.0001 mV, both as Magic extracts it and with the heads once, and mt_vga as Magic extracts it lost 0.128 and 0.129 dB at codes 3 and 4 with -0.36 mV of offset. The runs of mt_dac, of mt_vga with the heads once and of all three together had not ended.
   * - R24
     - medium
     - Gradients not cancelled in the drawn core: loads side by side, five tail resistors a side in one row, injection units 11.8 µm apart.
     - Loads drawn as four columns A B B A, each tail resistor as ten columns of two bars in series (the schematic splits loads and tail resistors into the same bars with their totals kept exactly), and each injection unit with one finger in each row of the array (see the note on the core's floorplan).
     - signoff/mt_vga.toml: DRC clean, LVS match, vga_noise 6.70 nV/√Hz worst (ss, 85 C), area 16,127 µm², wiring 1,174 fF. The channel's rows all met with the relaid core (README section 2).
   * - R25
     - medium
     - At ss and 85 C the input noise was 37 nV/√Hz at 10 kHz and 12.0 µVrms from 10 kHz to 1.92 MHz, and the DAC reference gave 47 % of it at 10 kHz.
     - The DAC units and reference of R21, with about a fifth of the flicker at the same area, the source line filtered through 75 kΩ into 40 pF, and the injection filter at 167 kΩ and 16 pF with the same pole. The VGA resize of R22 took most of the rest (see the note on noise over the band and at the ends of the trim range). The DAC lines settled to 0.10 of a step 76 µs after the supply at ss, 85 C, 1.62 V, the worst point, in a scratch testbench of commit bafd735 (see the note on the settling of the DAC lines), and the trim from power-up is a record (R35).
     - noise_band, 10 kHz to 1.92 MHz, 85 C, ±25 mV, every corner: 9.85, 10.42 and 9.28 µV at tt, ss and ff with the worse sign, against 11.1.
   * - R26
     - medium
     - IM2 in the IM3 run of -45.9 dBc at tt and -42.2 dBc at ss (IIP2 of 26.2 and 22.6 dBm), CMRR at 1 MHz 31.5 dB at tt and 29.3 dB at ss, PSRR 52 to 55 dB, because the input pair stays off balance by the trimmed input offset.
     - The im3 testbench prints im2_dbc and iip2_dbm from its own spectrum. The cause lies in the specified architecture, so the figures are given, not removed. The repair of R22 left IIP2 within 1.2 dB and CMRR within 1.3 dB of their values before it, and raised PSRR at 15 mV by 2.7 to 4.2 dB (see the note on second-order products, rejection, compression and output common mode).
     - `make rejection` (records/iip2.txt, records/rejection.txt, commit e4830c8), 15 mV trimmed: IIP2 25.5, 22.6 and 28.3 dBm at tt, ss and ff, 62.1, 55.8 and 58.0 dBm with no offset. CMRR 31.7, 30.6 and 31.9 dB, PSRR 59.8, 58.3 and 58.5 dB at 1 MHz; over 10 mismatch samples CMRR 25.6 dB and PSRR 52.9 dB worst (ss). Datasheet, section 4.3.
   * - R27
     - medium
     - model_hp_corner could not fail on its own: the model's parameters and the transistor run read the same netlists, and no planted fault turned it. The model's noise left out the trimmed DAC (6.05 against 6.40 nV/√Hz).
     - The planted fault tests/faults/servo_cm_reference.patch wires the servo's common-mode reference to vtail in spice/mt_channel_core.spice, which only the transistor run reads (R36). The model's block run applies 15 mV and trims the DAC before .noise, and its fit runs from 100 kHz to 2 MHz (see the note on channel model noise with the DAC trimmed).
     - Caught by model_hp_corner in the CI run (section 6 gives its figures). Model noise at 1 MHz against the noise testbench: 5.53, 4.97 and 5.82 nV/√Hz at tt, ss (-40 C) and ff (85 C), against 5.54, 4.96 and 5.84 from the noise testbench at the same temperatures.
   * - R28
     - medium
     - The trim row's 40 mV is about six DAC steps at the output, so a search that lands several codes off still passes.
     - Own row trim_residual: one step (6.2 to 6.3 mV at the output) plus three comparator sigmas of the 3 mV design, 16 mV, over the trim row's runs.
     - trim_residual, 10 mismatch samples a sign and corner, ±15 mV: 7.37 mV worst (ff, +15 mV, sample 8), against 16. It adds no runs.
   * - R29
     - minor
     - The ac testbench searched against 0 mV, with the DAC off, where the headroom is largest.
     - The ac testbench trims against 15 mV, as im3 and loops do.
     - ac: hp_khz 2.19 to 4.08 kHz, bw_mhz 18.4 MHz worst (ss, 85 C) and out_cm_v 0.907 to 1.290 V over the corners and temperature ends, all with 15 mV trimmed.
   * - R30
     - minor
     - Nothing was known below 16 dB: at code 0 IM3 was -39.7 dBc at 400 mVppd and the output compressed at 0.58 Vpk. The tone-level row cannot fail, because the IM3 run levels its sources.
     - The gain codes testbench (`make gain-codes`) gives IM3 and the 1 dB compression point of every code. The im3 testbench prints compression_db, how far the leveling moved the source from the small-signal gain.
     - records/gain_codes.txt (commit e4830c8): at code 0 IM3 -38.6, -33.6 and -43.5 dBc and compression at 0.56, 0.45 and 0.70 Vpk at tt, ss and ff. compression_db in the im3 row: 0.057 to 0.108 dB over every im3 run of the CI run. Datasheet, section 4.3.
   * - R31
     - minor
     - The output common-mode range of the datasheet missed 0.814 V at ff, 1.62 V, 85 C; the servo settling was quoted at tt only; benches/gain_step.sp said 15 mV and applied 20 mV.
     - The datasheet quotes the output common mode at the supply ends with its supply slope (`make headroom`), the settling at each corner (`make settling`, `make gain-step` at tt and ss), and the deck's header says 20 mV.
     - records/headroom.txt (commit 3d19173): 0.842 to 1.318 V, 0.84 to 0.86 V per volt of supply. Settling to 1 mV on the model: 59, 54 and 49 µs after the release trimmed against +15 mV, 57, 83 and 40 µs against -15 mV, and 42 to 85 µs after a gain change from code 0 to 4, at tt, ss and ff (`make settling`, commit 060d3ee). On the transistors the gain step settles to 1 mV in 77.0 µs at tt and 79.5 µs at ss with 20 mV at the input (`make gain-step`, commit 3d19173). Datasheet, section 3.
   * - R32
     - serious
     - The locked rows alone cost most of CI's 200 CPU minutes, and single cold crossings of im3, loops and trim_range took 7 to 11 CPU minutes each.
     - The new noise rows run at 85 C only and share their runs. The new IM3 rows run at the binding points only, and the tails' margin is read from the im3 deck's operating point, so vga_tail_margin needs no loops runs at the supply and temperature ends. The im3 deck steps at 10 ns (29 against 231 CPU seconds at tt, same figures to 0.01 dB). The trim deck releases rst_n after 10 µs with a 50 ns step cap (104 against 162 CPU seconds at tt, same codes), and the comparator deck searches from an inner bracket with shorter trials (14.8 against 51.8 CPU seconds at tt, same offsets). The channel testbenches stop direct Newton iteration after 100 iterations instead of 2000, because the cold operating points that end in gmin stepping spent 2000 iterations first: im3 at tt, 1.98 V, -40 C fell from 369 to 79 CPU seconds with the same figures (see the note on the iteration limit of the operating points). The tone testbench steps at 10 ns instead of 2 ns, the transient and ac testbenches use the KLU solver, the model testbench takes its transfer curve from an input ramp instead of a DC sweep, and `make test` runs the two configurations side by side, with the same figures within 0.3 % (see the notes on the cost of the im3 testbench, the trim testbench run time, the comparator testbench run time and the CI time budget).
     - `.ci/run` on a clean clone of commit 55e38f7: 29.4 minutes of wall time and 192 CPU minutes on 8 cores, against 39.2 minutes and 253 CPU minutes before the iteration limit and the steps after it (commit 29c5449); the testbenches' minutes are in the README, section 4. The next CI run, of commit b6df45a, with the same decks and figures, took 32.8 minutes and 212 CPU minutes, so the budget is not held reliably and R32 stays open on the CI time.
   * - R33
     - serious
     - A DAC that only sinks lowers the output common mode by at least its correction, so a split between the loads cannot give R22 its headroom.
     - Push-pull DAC with the sign-magnitude code map kept, so mt_ctrl and the testbenches are unchanged (see the note on the push-pull trim DAC).
     - trim_range prints cm_shift_mv: 0.77 mV at most over every trim_range run. Supply current at tt at full magnitude: 562.0 µA at full magnitude against 545.6 µA trimmed against 15 mV, so the DAC adds 16.4 µA at full magnitude where the sink-only DAC added 32.4 µA (562.5 against 530.1 µA in the CI run of commit 3fbd43d) (tone).
   * - R34
     - medium
     - At ±25 mV the unrepaired channel interpolated to 7.96 to 8.03 nV/√Hz, so a row there might pass before any repair.
     - The rows sit at ±25 mV, the specified range, and the figures at the DAC's full magnitude of each sign are given in the datasheet.
     - See R21.
   * - R35
     - medium
     - The 16 dB search starts about 76 µs after the supply is up, so a lower pole on vdac leaves it short, and the trim testbench, which starts from an operating point, would not show it.
     - vdac and the source line settle within the reset time with a budget: the worst error 76 µs after the supply is 0.096 of a step (ss, 85 C, 1.62 V) against a quarter step (see the note on the settling of the DAC lines). The trim from a supply ramp from zero with rst_n released at its 50 µs minimum is recorded (benches/trim_power_up.sp, `make trim-power-up`).
     - records/trim_power_up_*.txt (commit 2e754ed, ramps of 1 and 10 µs, 10 ns step cap): code 47 at tt, ss and ff, the code of the static search at the same offset (records/trim_static_*.txt, same commit); vdac 0.017 mV from its final value at the release; trim_done 81.5 µs after the supply.
   * - R36
     - minor
     - The model testbench's block runs include spice/mt_servo.spice, so a slip there moves the model with the channel.
     - The model-row fault is planted in spice/mt_channel_core.spice (R27).
     - See R27.
   * - R37
     - serious
     - Held servo OTA from outputs at 0.3 V stayed 666 mV below vcmi (ss, -40 C).
     - Start-up branch in mt_ota pulls the first stage down while both outputs are low.
     - servo_start rows: 1.59 mV worst (CI, 4104f6c).

4 Crossed corners
=================

Each block's shortest testbench was run once, outside CI, at the crossings that the specification's ranges allow: ss at 1.62 V and 85 C, ff at 1.98 V and -40 C, ff at 1.62 V and 85 C, ss at 1.98 V and -40 C, and tt with resistors high and capacitors low and the reverse. `make crossings` runs them, and the note on crossed corners gives the tables and commands. The failures and what became of each are listed below. Section 6 of the note on crossed corners adds the ends of the input common mode and of the trim.

.. list-table::
   :header-rows: 1
   :widths: 20 15 35 30

   * - crossing
     - testbench
     - failure
     - repair and cover
   * - ff, 1.62 V, 85 C
     - im3
     - -34.1 dBc against -45 dBc
     - R11. The case is the row im3_supply_temperature_ends, -47.3 dBc there.
   * - ff, 1.98 V, -40 C
     - comparator
     - 11 of 30 mismatch samples gave no value, because the SR latch started set and the delay measure found no edge
     - The latch state is held with .ic. The crossing reads sigma 2.13 mV over 30 samples (`signoff sim signoff/mastertrim.toml comparator --corner ff --at vdd=1.98 --at temp=-40`, commit 9235af1). No row holds it, because the comparator row at every supply and temperature end would add 360 runs of about 45 s each to CI.
   * - ss, 1.98 V, -40 C
     - trim_range, ac, im3, loops
     - one operating point in each fell back to a transient solution
     - R18. With the fallback off in each of them, every operating point at every crossing was found: ac 2.24 kHz and 18.1 MHz, im3 -50.7 dBc, trim_range 33.6 mV, loops with the tails 0.134 V above saturation there (`python3 tools/crossings.py --only ac im3 trim_range loops`, commit 0f8853c, see section 5 of the note on crossed corners). trim_range is also the row trim_range_supply_temperature_ends, 29.6 mV (ff temp=85 vdd=1.62) worst.
   * - ff, 1.62 V, 85 C with the input at 0.95 V and ±25 mV trimmed; ss, -40 C with the input at 0.85 V
     - im3
     - -38.6 dBc against -45 dBc at ff; the tails 0.099 V above saturation against 0.1 V at ss (commit cacb5b3, before the push-pull DAC)
     - R22. The cases are the rows im3_input_ends_hot, im3_input_ends_cold and vga_tail_margin_input_ends (section 3).
   * - tt, res high and cap low, and the reverse
     - every block
     - none
     - Listed in the note on crossed corners, because `at` cannot set res and cap apart.

5 Runs
======

Every figure of section 1 comes from the full `signoff run signoff/mastertrim.toml` of commit 6d704a3 on 2026-12-19, which ended SIGNOFF OPEN with the model, the logic testbenches and the flow of mt_ctrl on the pending list. The CPU time of one trim run comes from `signoff sim signoff/mastertrim.toml trim --corner ss --samples 0 --at vos_in_mv=15` of the first cut. R4's cover is now sar_bench, and its result is that of the CI run named below. That run had nothing extracted, because mt_vga was not drawn yet.

Every figure of sections 2 and 4 comes from the CI run of commit 3fbd43d on 2026-12-20 (`.ci/run` on a clean clone, 32.6 minutes on 8 cores), unless the entry names another run. Its `signoff run signoff/mastertrim.toml` and `signoff run signoff/mt_vga.toml` both ended SIGNOFF PASS with nothing on the pending list and caught all four planted faults. Its channel testbenches simulate the drawn core of mt_vga as its extracted layout (capacitance only) and every other block as its schematic with estimated wire loads. The CI run of commit 0d710ef (53.5 minutes) ended SIGNOFF FAIL on the one ac mismatch sample of R18 and stopped before signoff/mt_vga.toml. The full `signoff run signoff/mastertrim.toml` of commit 0f8853c took 24.6 minutes of wall time and 177 CPU minutes on 8 cores. One trim run at tt with the extracted core takes 69 CPU seconds in ngspice (`ngspice -b` on the deck that `signoff sim signoff/mastertrim.toml trim --corner tt --samples 0 --at vos_in_mv=15` wrote at commit 0f8853c), against 100 s at commit 0d710ef and the 27 s recorded for the first cut at ss. At 0d710ef the same deck with mt_vga as its schematic (`--schematic`) took 55 CPU seconds, because the extracted core's fingers extract as separate devices. How the run's minutes split between the testbenches was not measured.

Every figure of section 3 comes from the CI run of commit 55e38f7 on 2026-12-21 (`.ci/run` on a clean clone with an empty HOME, 29.4 minutes of wall time and 192 CPU minutes on 8 cores, both from `/usr/bin/time -v`), unless the entry names another run. Its `signoff run signoff/mastertrim.toml` and `signoff run signoff/mt_vga.toml` both ended SIGNOFF PASS, with mt_dac and mt_comp on the pending list as blocks not drawn yet, and caught all five planted faults. The CI runs of commits 29c5449, ac1f821 and 39a74ce ended the same way with the same figures (within 0.3 %, and the model's cubic term within 0.2 % after the change of its transfer curve) and took 39.2, 32.3 and 30.9 minutes and 253, 225 and 198 CPU minutes (see the note on the CI time budget).

The covers of R23 and R24 come from the CI runs of commits 57ed2a6 and afbfaa9 on 2026-12-21 (`.ci/run` on a clean clone with an empty HOME), in which the channel's 271 figures were alike and the three drawn blocks were extracted in every channel testbench. The run of afbfaa9 ended SIGNOFF PASS in all four configurations in 33.5 minutes and 240.6 CPU minutes. The run of 57ed2a6 (32.1 minutes, 220.5 CPU minutes) ended SIGNOFF FAIL in signoff/mt_comp.toml on a testbench error that afbfaa9 fixed.

6 Planted faults
================

Each planted fault is a patch that signoff applies to a copy of the project, and each was caught in every CI run named in section 5 that included it; servo_cm_reference.patch came after the run of commit 3fbd43d. The table gives the figure each one moves, without and with the patch. The model figures of integ_resistor_length.patch come from `signoff sim` of the ac and model testbenches at tt in a patched clone of commit 3fbd43d. Those of servo_cm_reference.patch come from the CI run of commit 55e38f7 without the patch, and from `signoff sim signoff/mastertrim.toml model --corner tt` in a patched clone of commit 3ff3c81 with it; the circuit of both commits is that of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 24 30 16 30

   * - patch
     - slip
     - caught by
     - figure without / with the patch
   * - startup_open.patch
     - start-up device's source on the wrong rail in mt_bias
     - startup row
     - iref_ua 6.60 µA worst / 9.4e-11 µA (ss)
   * - integ_resistor_length.patch
     - integrating resistors of mt_integ drawn at L = 249 µm instead of 995 µm
     - hp_corner row
     - hp_khz at tt, -40 C: 3.00 / 10.34 kHz. Model testbench at tt: model_hp_khz 2.851 / 9.901 kHz, transistor_hp_khz 2.849 / 9.842 kHz, hp_error_pct 0.10 / 0.60. In CI hp_corner read 7.37 to 13.56 kHz with the patch.
   * - servo_cm_reference.patch
     - common-mode reference of the servo wired to vtail instead of vcmi in spice/mt_channel_core.spice, which the model's block runs never read (R27, R36)
     - model_hp_corner row
     - at tt: transistor_hp_khz 2.941 / 0.214 kHz, model_hp_khz 2.917 / 2.917 kHz, hp_error_pct 0.83 / 1260. In the CI run of commit 55e38f7 the row read 1026 to 1260 % over the corners with the patch.
   * - gain_load_previous.patch
     - a gain change loads the stored code of the gain being left
     - sar_bench row
     - failures 0 / 229 of 253 cases
   * - vga_injection_gate.patch
     - gate of the inp side's injection unit wired to injn in the layout script of mt_vga
     - LVS of mt_vga
     - match / no match
