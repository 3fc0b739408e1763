# Supply current at full DAC magnitude

The supply_current row is measured with the DAC trimmed against 15 mV of input offset, where it carries about a third of its full scale. A trim can end at full magnitude, so the tone bench now also runs a 4 µs transient at 16 dB with every magnitude bit set and prints the mean supply current from 2 to 4 µs as idd_full_scale_ua. The own row supply_current_full_scale holds it to the specification's 600 µA at tt.

At tt the channel draws 603.7 µA at full magnitude against 558.6 µA trimmed (`signoff sim signoff/mastertrim.toml tone --corner tt`, schematic), so the row fails by 3.7 µA. The 45 µA between the two is the DAC current. The rework of the VGA tail bias and the DAC reference under reviews R11 and R13 sets the currents again, and the row is left to judge it.
