# Push-pull trim DAC (R33, R22, R21)

The DAC sank its whole correction from one load, so a correction lowered the output common mode by at least its own size (about 105 mV at full magnitude) and drew its whole current from the supply. Splitting a sinking DAC between both loads cannot help, because the common mode still falls by the full current times RL/2 at every code (R33). The DAC is now push-pull. Each of the 31 magnitude units has an nfet_01v8_lvt sink and a pfet_01v8_lvt source of the same current, behind their own magnitude switches. With dac5 high the sinks draw from outp and the sources feed outn, and with dac5 low the other way round. The code map, the pins and the zero-magnitude state (every switch open, no current) are as before, so mt_ctrl and the testbenches are unchanged.

## Sizes

The differential correction is the sink plus the source, so each unit carries half of the old 1.9 µA and the full scale stays near 59 µA differential. The supply draw at full magnitude halves, because the source current returns through the opposite load. The tone testbench at tt (`signoff sim signoff/mastertrim.toml tone --corner tt`) reads 518.4 µA trimmed against 15 mV and 534.6 µA at full magnitude at commit e1a9ad4, against 530.1 and 562.5 µA at commit 1ac3644. The source line of commit bafd735 adds 1.9 µA to both.

| device | size | reason |
|---|---|---|
| sink unit Mu1 to Mu31 | nfet_01v8_lvt W=1 L=16, 0.95 µA | flicker of nfet_01v8 at L=2.2 dominated the DAC's noise at 1 MHz, and nfet_01v8_lvt has about a fifth of the flicker of nfet_01v8 at the same area |
| source unit Mup1 to Mup31 | pfet_01v8_lvt W=3 L=6, 0.95 µA | Vdsat 0.25 V at tt, saturated with 0.35 V across it, and the kit's pfet flicker is negligible at this area |
| vdac diode Mdd (mt_vga_bias) | four sink units, 4 µA from Mpdac | same device as the units, so the ratio holds over corners |
| source line | Mfd (four sink units on vdac) into Mpd (four source units), 75 kΩ and 40 pF to vdd | made inside mt_dac so that no pin changes, filtered like vdac, sized for noise and settling (see the notes on band noise and on line settling) |

Every unit is a separate instance, because copies made with m share one mismatch draw.

## Match of source and sink

The source line copies the sink current through Mfd and Mpd, so a source and a sink differ only by their drain voltages and by mismatch. trim_range prints cm_shift_mv, the largest move of the output common mode at full magnitude of either sign. The runs below were made with `signoff sim signoff/mastertrim.toml trim_range --corner C` at commit bafd735, and the table gives the smaller range and the largest common-mode move over each corner's supply and temperature ends.

| corner | trim_range (mV) | smallest at the ends (mV) | largest cm_shift_mv |
|---|---|---|---|
| tt | 31.41 | 30.03 (85 C, 1.62 V) | 0.54 |
| ss | 31.80 | 30.67 (85 C, 1.62 V) | 0.71 |
| ff | 30.64 | 29.45 (85 C, 1.62 V) | 0.55 |

The worst range before the change was 29.6 mV at ff, 85 C, 1.62 V. At ff, 1.98 V and -40 C, where the output common mode is highest (1.28 V, 1.38 V on the sourced side at full magnitude), the source units keep 0.53 V across them against a Vdsat of 0.24 V (a scratch copy of the trim_range deck on the ff models with the unit's operating point printed, same unit sizes).

## Charge compensation

A unit that turns on leaves triode and gives back gate charge to its line, and a unit that turns off takes it. The longer units have about seven times the gate area of the old ones and move about twelve times the charge, so the compensation devices were resized. Mc0 to Mc4 are nfet_01v8_lvt on vdac with source and drain on the inverted bit, Mcp0 to Mcp4 are pfet_01v8_lvt on vdacp with source and drain on the bit, each with 0.85 (sink side) and 0.9 (source side) of a third of its group's unit area. The factors were set with a scratch testbench of mt_bias, mt_vga_bias and mt_dac with the loads held, each bit toggled alone through the kit's buffers. It reads each line 0.5 µs and 3 µs after an edge. Without compensation bit 4 would move vdac by about 4.6 mV and vdacp by about 3.3 mV, by extrapolation from two compensation sizes. With it every bit moves either line by less than 0.1 mV at 0.5 µs, at tt and at ss and ff at both temperature ends.

A spike remains within the first 20 ns of an edge, because the compensation devices switch with the inverter while an off group's drain takes about 10 ns to fall. It peaks at 4.7 mV on vdac at tt and 6.0 mV at ff, 85 C, when bit 4 is released, and is gone within about 50 ns, long before the decision 0.5 µs later. The trim testbench's vdac_kick_mv is the largest excursion over the whole search, so it now reads this spike (4.74 mV at +15 mV, 2.91 mV at -15 mV, tt, commit bafd735) where it read 0.49 mV before. A weaker pull-up in the bit inverters with a second inverter for the source side cut the peaks to about 2.5 to 3 mV in the scratch testbench, and was not kept, since the settled kick is what the search sees.

The trim testbench lands on the static search's code at tt (`signoff sim signoff/mastertrim.toml trim --corner tt --samples 0 --at vos_in_mv=15,-15`, commits e1a9ad4 and bafd735 alike). The static codes come from the noise testbench's search at the same offset.

| input offset | static search | SAR | offset after trim |
|---|---|---|---|
| +15 mV | 46 | 46 | 4.76 mV |
| -15 mV | 16 | 16 | 1.52 mV |
