# Loop margin from an unwrapped phase

The first loops run at tt read 425 degrees of CMFB phase margin. The loop gain started at 0.25 degrees and 103 dB at 1 Hz, but ngspice's continuous phase stepped up by a full turn near a pole-zero doublet, so the phase at unity gain read +245.7 instead of -114.3 degrees. The testbench now wraps the phase at unity gain into (-360, 0] before it takes the margin, and stops with an error when the loop gain at the lowest frequency is not in phase with negative feedback. The CMFB margin then read 65.2 degrees, close to the 65.9 degrees of the block testbench (loops testbench, tt).
