# DAC unit devices

A binary array of W=0.78 fingers (nf of 2 to 16) on L=2 stopped ngspice with "Pclm is not positive" in the BSIM4 bin it selects, and narrow single devices gave currents that did not scale with nf (bin deck, tt). The array is built from separate unit devices with nf=1.

A unit of W=1.26 L=2 gave the right current at tt but its ratio to the W=4 L=2 reference moved from -11 % at ss to +10 % at ff, through narrow-width effects, and the range at ss -40 C fell to 25.3 mV (range deck). A unit of W=2 L=3.2 moved by only 1.4 % across the corners, so the final unit is W=2 L=4.4 (2.38 uA at tt).

The full scale is 74 uA rather than 60 uA because the loads are 3.3 kOhm rather than 3.8 kOhm (see the note on VGA headroom at ss, 85 C) and mt_bias gives only 68 % of its tt current at ss -40 C. The range is 35.4 mV at tt and 28.1 mV at ss -40 C (range deck, VGA at 16 dB, mt_bias).

The VGA loads were later raised to 3.57 kOhm (see the note on VGA tail degeneration), so the full scale now gives more range than the figures above.

The units were later cut to W=1 L=2.2 (1.9 uA, 59 uA full scale) on a reference line of their own, to quarter the gate charge that each trial moves (see the note on DAC trials kicking the shared vbn line).

The DAC was later made push-pull, with nfet_01v8_lvt sinks of W=1 L=16 and pfet_01v8_lvt sources of W=3 L=6 at 0.95 uA each, and Mdd became four of those sinks (see the note on the push-pull trim DAC).
