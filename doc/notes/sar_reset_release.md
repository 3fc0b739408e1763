# SAR strobe at the release of rst_n

rst_n entered mt_ctrl with no synchroniser, and the comparator strobe was `searching & rst_n & ~clk`. When rst_n rose while clk was low, the strobe rose in the same instant that gsel fell from the gain pins' code to gain code 0. The comparator decides in about 1 ns, long before the buffers and the VGA settle (VGA tau below 55 ns), so the sign bit of gain code 0 was judged on the 16 dB output. The trim testbench releases rst_n at 50.002 us, 2 ns after a falling clock edge, which is this case. A release just before a rising edge gave a runt strobe instead. In the trim testbench the codes came out right anyway, because an input offset alone has the same sign at 16 dB and at 0 dB. With the original RTL, sar_bench counted 105 failures in 253 cases: 47 first strobes less than half a period after gsel changed, 42 first strobes shorter than half a period, and 16 wrong codes at gain code 0, all in runs where the output offset has one sign at 16 dB and the other at 0 dB.

rst_n is now asserted asynchronously and released through two flops on the rising clock edge. The search leaves reset on the second rising edge after the release, where gsel moves to gain code 0 with the trial code at mid-code, and the first strobe starts at the next falling edge. Every term of the strobe other than ~clk changes only just after a rising edge, so each strobe is a whole low half-period and starts half a period after gsel and the trial code last changed. The search ends two periods later than before.

After the change sar_bench passes its 253 cases, including releases at 13 points of the clock period, and sar_reset finds no unknown output. The trim testbench at tt gave code 46 and 3.90 mV after trim for +15 mV, and code 16 and 2.45 mV for -15 mV, with trim_done at 81.50 us (79.5 us before the change).
