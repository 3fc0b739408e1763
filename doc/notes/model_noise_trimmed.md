# Channel model noise with the DAC trimmed

The model's white and flicker noise were fitted from the mt_vga block deck of the model testbench with no input offset and the DAC at zero magnitude. Its white term read 6.05 nV/√Hz at tt, while the noise testbench, which trims the DAC against 15 mV of input offset, read 6.40 nV/√Hz at 1 MHz. The block deck now applies the same 15 mV, searches the DAC code on operating points with the servo held (code 46 at every corner) and runs .noise there. At 1 MHz the block deck then reads 6.42 nV/√Hz against 5.99 at zero magnitude (model testbench, tt, commit 8add986).

The first fit over 100 Hz to 2 MHz gave a white term of 5.56 nV/√Hz and a flicker term of 2.85 µV, 6.25 nV/√Hz at 1 MHz. The flicker of the DAC's reference reaches every unit that is on, and the filter of vdac shapes it, so below about 100 kHz the density does not follow 1/f and a fit of the form w² + f1²/f over the whole band pulls the white term down. The table below gives fits of the same tt spectrum over bands that start higher, each ending at 2 MHz.

| fit from | white (nV/√Hz) | flicker (µV) | model at 1 MHz (nV/√Hz) | model at 10 kHz (nV/√Hz) |
|---|---|---|---|---|
| 100 Hz | 5.56 | 2.85 | 6.25 | 29.0 |
| 10 kHz | 5.29 | 3.04 | 6.10 | 30.8 |
| 100 kHz | 5.90 | 2.44 | 6.38 | 25.1 |
| 200 kHz | 6.01 | 2.24 | 6.42 | 23.2 |

The block deck reads 6.42 at 1 MHz and 34.4 at 10 kHz. The fit now runs from 100 kHz to 2 MHz, where the specification's figure lies, and the model reads low below 100 kHz. The table below compares the model's density at 1 MHz with the noise testbench at each corner's own temperature (`make model-parameters` at commit 06e6c2f, and `signoff sim signoff/mastertrim.toml noise --corner C --samples 0 --at temp=T` at commit 1ac3644).

| corner | white (nV/√Hz) | flicker (µV) | model at 1 MHz (nV/√Hz) | noise testbench (nV/√Hz) |
|---|---|---|---|---|
| tt, 27 C | 5.90 | 2.44 | 6.38 | 6.40 |
| ss, -40 C | 5.35 | 2.51 | 5.91 | 5.90 |
| ff, 85 C | 6.13 | 2.47 | 6.61 | 6.65 |
