# Operating points at -40 C

At -40 C the operating points of the channel testbenches that find the DAC code by a search on operating points (tone, ac, noise, im3, loops, trim_range) do not converge by direct Newton iteration from the channel fixture's nodesets. ngspice goes on to gmin stepping, which ends in a true DC solution, at about 2,300 iterations an operating point against about 40 at tt. In the im3 testbench at ff, 1.98 V, -40 C (a copy of the deck of the CI run of commit b6df45a) the eleven operating points took 61 of the run's 89 s.

The solution that gmin stepping finds there holds the comparator's SR latch between its states (cmp_p and cmp_n at 0.873 V), and the channel draws 698 µA against 608 µA with the latch set. No row reads the supply current at -40 C, and the comparator's inputs, the VGA outputs, do not see the latch while the strobe is low.

Runs on the same deck, each the first operating point only:

| starting point | iterations | latch |
|---|---|---|
| the fixture's nodesets | 2,343 (gmin stepping) | between its states |
| every node at its solution | 10 | between its states |
| every node at its solution but the latch, which starts set | 36 | set |
| the fixture's nodesets with the degeneration taps of mt_vga and the DAC's bit inverters at their levels | 42 | set |
| the same with the bit inverters at mid-supply | 2,286 (gmin stepping) | between its states |
| gmin stepping replaced by source stepping | 812, and the next operating point fell back to a transient one | between its states |

The DAC's bit inverters follow the code that each search step applies, so one set of nodesets cannot hold them for every step, and source stepping is not reliable on this circuit. The testbenches are left as they are.
