# Trim clock through the logic bridge

The first trim run at tt ended the search of all five gain codes after 14.5 clock periods instead of 30, and each gain code got three decisions instead of six (trim testbench, tt, waveforms of clk, strobe and gsel). The adc_bridge had separate thresholds at 0.3 and 0.7 of the supply, so every clock edge that the simulator resolved inside that band passed through the unknown state. Icarus counts both 0 to x and x to 1 as rising edges, so mt_ctrl stepped twice on each rising clock edge. A short deck with a 10 ns time step had jumped across the band and hidden the fault. The bridge now has one threshold at half the supply, and trim_done rises at 79.5 us, 29.5 periods after rst_n (trim testbench, tt and ss).
