# DAC trials kick the shared vbn line (R13)

At tt with +15 mV of input offset the SAR in the trim bench landed on code 43 while the static search of the same channel gave 44, which left 8.7 mV at the output instead of about 1 mV. The DAC unit sources sat on vbn, which also fed the VGA tail reference, the OTA and the CMFB. Each trial moves unit sources between triode and saturation, and the change of their gate charge was drawn from the 8 pF filter of vbn. The trim bench now saves vbn and prints its largest excursion during the search: 11.0 mV on a line of 0.755 V at tt (`signoff sim signoff/mastertrim.toml trim --corner tt --samples 0 --at vos_in_mv=15`, commit 62b07b7). That line settles with about 2.3 µs, so it had not settled at the decision 0.5 µs after each trial.

The DAC now has its own line (vdac) in mt_vga_bias. A diode of two DAC units (Mdd) is fed from the Vgs/R branch of the tail reference, so the full scale follows the same res_high_po as the loads and the input-referred range stays nearly flat. Its kicks now reach neither the VGA tails nor the servo, and vbn stays within 1 µV during the search. The line still needs a filter well below 1 MHz, because the diode's noise reaches every unit that is on. A first line with 40 kΩ and 4 pF settled fast but put 19 % of the output noise power at ss 85 C into the DAC and its line (7.93 nV/√Hz, noise bench). A line cannot both settle within the 0.5 µs before a decision and filter at 1 MHz, so the kick itself was made small, as below.

With the units of W=2 L=4.4 the own line alone was not enough. The trim bench at ss with +15 mV now printed a kick of 8.5 mV on vdac and landed on code 46 where the static search gave 45, and at ff it landed on 47 against 46. The units are therefore W=1 L=2.2, the same W/L with a quarter of the gate area and so a quarter of the charge that each trial moves, and the line diode is two of the same units. Because the diode and the units are the same device, the narrow-width drift of the ratio that first set the unit size (see the note on DAC unit devices) cancels. The kick on vdac fell to 2.5 mV at ss and 3.0 mV at tt (trim bench, +15 mV), which still turned the last decision at tt, where the offset lies close to a code boundary. The line capacitor was therefore raised from 8 pF to 40 pF (cap_mim_m3_1 of 141 by 141 µm, which can sit over other circuits) and its resistor lowered to 100 kΩ, so the corner stays near 30 kHz and the line settles with about 5 µs, well inside the 50 µs that rst_n is held low. The full scale is 59 µA at tt and the range is 30.4 to 30.8 mV at tt, ss and ff (trim_range bench), where it was 30.6 to 38 mV.

As a last step each magnitude bit got an inverter and a compensating nfet (Mc0 to Mc4) whose gate is vdac and whose source and drain follow the inverted bit. When a group of units turns on and gives charge to the line, its compensating device turns on and takes about as much back. Its channel sits at the same Vov as the units, so the cancellation follows the process. The inverters draw no static current, so mid-code still draws nothing. The kick fell to between 0.29 and 0.64 mV at every corner.

The table gives the codes of both searches and the residual offset after the SAR, with no mismatch (`signoff sim signoff/mastertrim.toml trim --corner C --samples 0 --at vos_in_mv=V`, 2026-12-20).

| corner | input offset | static search | SAR (trim bench) | offset after trim | kick on vdac |
|---|---|---|---|---|---|
| tt | +15 mV | 47 | 46 | 6.1 mV | 0.50 mV |
| tt | -15 mV | 15 | 16 | 0.23 mV | 0.36 mV |
| ss | +15 mV | 47 | 47 | 0.97 mV | 0.36 mV |
| ss | -15 mV | 15 | 15 | 4.6 mV | 0.29 mV |
| ff | +15 mV | 47 | 47 | 0.31 mV | 0.64 mV |
| ff | -15 mV | 15 | 15 | 5.6 mV | 0.46 mV |

At ss and ff both searches agree. At tt they still differ by one code, in both cases towards the smaller magnitude. There the input offset of ±15 mV falls within about 0.2 mV at the output (0.03 mV at the input) of a code boundary, because one step is 6.3 mV at the output and the offset needs 15.0 of them. The static search compares the output with zero exactly, so a shift of a few tenths of a millivolt in the SAR's decision (the residual kick, or the comparator's kickback into outputs that the DAC loads unequally) turns the code. The residual after the SAR stays 6.1 mV or less, within the budget of one step. The finding R13 is therefore closed for the disturbed vbn line, but the equality of the codes at tt is open and is reported with its figures.

The static codes come from benches/dac_search.spice on operating points of the same channel at the same offset, run outside the project's benches.

## Codes after the tail mirrors were scaled

The tail replica's mirrors were later scaled to 0.93 (see the note on VGA headroom with the trim applied), and the channel fixture got one set of starting points with a 1 TΩ shunt on every node. The trim runs and the static searches were repeated without mismatch on commit 0f8853c (2026-12-20). The trim runs used `signoff sim signoff/mastertrim.toml trim --corner C --samples 0 --at vos_in_mv=V`. Each static search was an exploratory deck made of that trim run's header, the channel fixture, static_control and dac_search with the same input offset. It ran outside the project's testbenches, and its residual is the output after the last operating point.

| corner | input offset | static search | residual | SAR (trim bench) | offset after trim | kick on vdac |
|---|---|---|---|---|---|---|
| tt | +15 mV | 46 | 3.90 mV | 46 | 3.90 mV | 0.49 mV |
| tt | -15 mV | 16 | 2.45 mV | 16 | 2.45 mV | 0.36 mV |
| ss | +15 mV | 46 | 4.50 mV | 46 | 4.48 mV | 0.34 mV |
| ss | -15 mV | 16 | 1.76 mV | 16 | 1.79 mV | 0.28 mV |
| ff | +15 mV | 46 | 4.73 mV | 46 | 4.73 mV | 0.63 mV |
| ff | -15 mV | 16 | 1.60 mV | 16 | 1.59 mV | 0.45 mV |

Both searches now land on the same code at every corner and sign, and the residuals agree to 0.03 mV. Every residual lies about 1.5 mV or more from a code boundary at the output, where one step is about 6.3 mV. In the earlier table the offsets lay within 0.2 mV of one. With the kick below 0.7 mV the decision is no longer the marginal one, so R13 is closed at tt, ss and ff at nominal.

The push-pull DAC has units of about seven times the gate area and a second line, vdacp, made inside mt_dac. Both lines have their own compensation devices, resized for the new units (see the note on the push-pull trim DAC).
