# Run time of the mt_vga block deck

The first complete run of the mt_vga block deck took about 2 minutes of CPU at tt, of which the operating points, the five ac sweeps and the noise run took 11.6 s. The rest went to the DC sweep for the cubic term, 101 points from -100 to +100 mV, at close to one second a point with the extracted core. The sweep now runs from -70 to +70 mV in 5 mV steps (29 points), which still spans ±0.43 V at the output at 16 dB, enough for the 0.4 V fitting span. The whole model testbench then took 50 s of CPU at tt, 60 s at ss and 38 s at ff.

## Operating points of the block decks

The block decks of the model testbench gave ngspice no starting point, so every one of the 22 operating points of the mt_vga block deck at tt ended in dynamic gmin stepping, and the deck took 60 s there (`ngspice -b` on a copy of the deck of the CI run of commit b6df45a). The decks instantiate the blocks of mt_channel_core under the same names as the core does, so they now carry the channel fixture's nodesets with the core's path taken off. Direct Newton iteration then converges at tt, and the deck takes 29 s. At ss (-40 C) the operating points still need gmin stepping, as they do in the channel testbenches.

The model testbench at the three corners (`signoff sim signoff/mastertrim.toml model --corner tt,ss,ff -j 3`, commit after 232eef7) took 43, 122 and 48 s, against a sum of 8.4 minutes in the CI run of commit dd137ff, where it shared the machine. Every printed parameter is the same as in that CI run but pole1_mhz at tt (22.7088 against 22.7086) and ff (25.5046 against 25.5045) and offset_mv in its sixth digit, and the model row reads 0.8282, 1.212 and 0.7941 % as before.
