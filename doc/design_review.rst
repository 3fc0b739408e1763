.. ----------------------------------------------------------------------------
.. design_review.rst      plan review findings and their cover
.. ----------------------------------------------------------------------------

=============================
Mastertrim plan review record
=============================

1 Findings
==========

The plan of the channel was reviewed before design by reviewers who had no part in it, and a second review of the plan followed. Each finding that held is listed below with the fix made in the circuit or the logic, and with the testbench or test that covers it. Figures come from the full sign-off run named in section 2, on the schematic with estimated wire loads.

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
     - Icarus test of mt_ctrl (tests/test_ctrl.py): a gain change during the trim and after it, codes 5 to 7, servo_hold. The trim testbench logs the code found at 16 dB.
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

2 Runs
======

Every figure above comes from the full `signoff run signoff/mastertrim.toml` of commit 6d704a3 on 2026-12-19, which ended SIGNOFF OPEN with the model, the logic testbenches and the flow of mt_ctrl on the pending list. The CPU time of one trim run comes from `signoff sim signoff/mastertrim.toml trim --corner ss --samples 0 --at vos_in_mv=15` of the first cut, and the Icarus test from pytest. Nothing is extracted yet, because mt_vga is not drawn.
