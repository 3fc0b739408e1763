* ----------------------------------------------------------------------------
* static_control.spice  control nets held by sources at the buffer inputs
* ----------------------------------------------------------------------------

* d_cosim outputs sit at 0 V at every operating point, so every testbench
* built on an operating point drives the buffer inputs from these sources.
* Gain code 4 (16 dB), DAC at zero magnitude, integrator in reset.

vg0  gsel_in0  0 {vdd}
vg1  gsel_in1  0 {vdd}
vg2  gsel_in2  0 {vdd}
vg3  gsel_in3  0 {vdd}
vd0  dac_in0   0 0
vd1  dac_in1   0 0
vd2  dac_in2   0 0
vd3  dac_in3   0 0
vd4  dac_in4   0 0
vd5  dac_in5   0 {vdd}
vrst rst_in    0 {vdd}
vstb strobe_in 0 0
