# Run time of the mt_vga block deck

The first complete run of the mt_vga block deck took about 2 minutes of CPU at tt, of which the operating points, the five ac sweeps and the noise run took 11.6 s. The rest went to the DC sweep for the cubic term, 101 points from -100 to +100 mV, at close to one second a point with the extracted core. The sweep now runs from -70 to +70 mV in 5 mV steps (29 points), which still spans ±0.43 V at the output at 16 dB, enough for the 0.4 V fitting span. The whole model testbench then took 50 s of CPU at tt, 60 s at ss and 38 s at ff.
