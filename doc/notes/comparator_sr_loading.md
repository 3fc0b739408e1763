# Comparator SR latch loading

With the NAND pair driven straight from the StrongARM nodes, the comparator bench at tt without mismatch read an offset of 8.4 mV. The NAND whose other input is high has its lower nfet on, so its upper gate sees the full channel capacitance, while the other NAND's stack floats. The latch node on one side is therefore more heavily loaded, and the offset follows the last decision. Two small inverters now sit between each latch node and the NAND pair. The offset without mismatch is below the 0.1 mV resolution of the search with either initial state of the SR latch.
