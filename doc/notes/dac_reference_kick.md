# DAC trials kick the shared vbn line (R13)

At tt with +15 mV of input offset the SAR in the trim bench landed on code 43 while the static search of the same channel gave 44, which left 8.7 mV at the output instead of about 1 mV. The DAC unit sources sat on vbn, which also fed the VGA tail reference, the OTA and the CMFB. Each trial moves unit sources between triode and saturation, and the change of their gate charge was drawn from the 8 pF filter of vbn. The trim bench now saves vbn and prints its largest excursion during the search: 11.0 mV on a line of 0.755 V at tt (`signoff sim signoff/mastertrim.toml trim --corner tt --samples 0 --at vos_in_mv=15`, commit 62b07b7). That line settles with about 2.3 µs, so it had not settled at the decision 0.5 µs after each trial.

The DAC now has its own line (vdac) in mt_vga_bias. A diode of two DAC units (Mdd) is fed from the Vgs/R branch of the tail reference, so the full scale follows the same res_high_po as the loads and the input-referred range stays nearly flat. Its kicks now reach neither the VGA tails nor the servo, and vbn stays within 1 µV during the search. The line still needs a filter well below 1 MHz, because the diode's noise reaches every unit that is on. A first line with 40 kΩ and 4 pF settled fast but put 19 % of the output noise power at ss 85 C into the DAC and its line (7.93 nV/√Hz, noise bench). A line cannot both settle within the 0.5 µs before a decision and filter at 1 MHz, so the kick itself was made small, as below.

With the units of W=2 L=4.4 the own line alone was not enough. The trim bench at ss with +15 mV now printed a kick of 8.5 mV on vdac and landed on code 46 where the static search gave 45, and at ff it landed on 47 against 46. The units are therefore W=1 L=2.2, the same W/L with a quarter of the gate area and so a quarter of the charge that each trial moves, and the line diode is two of the same units. Because the diode and the units are the same device, the narrow-width drift of the ratio that first set the unit size (see the note on DAC unit devices) cancels. The kick on vdac fell to 2.5 mV at ss and 3.0 mV at tt (trim bench, +15 mV), which still turned the last decision at tt with +15 mV, where code 47 leaves only 0.7 mV. The line capacitor was therefore raised from 8 pF to 40 pF (cap_mim_m3_1 of 141 by 141 µm, which can sit over other circuits) and its resistor lowered to 100 kΩ, so the corner stays near 30 kHz and the line settles with about 5 µs, well inside the 50 µs that rst_n is held low. The full scale is 59 µA at tt and the range is 30.4 to 30.8 mV at tt, ss and ff (trim_range bench), where it was 30.6 to 38 mV.

The SAR code now equals the static search's code at each corner with no mismatch. The table gives both codes and the residual offset.

| corner | input offset | static search | SAR (trim bench) | offset after trim |
|---|---|---|---|---|
@TABLE@

The static codes come from benches/dac_search.spice on operating points of the same channel at the same offset, run outside the project's benches. Mid-code still draws nothing, because sign-magnitude steering leaves every unit off at zero magnitude.
