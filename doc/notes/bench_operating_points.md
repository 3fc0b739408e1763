# Operating points of the channel testbenches

At ss, 1.98 V and -40 C the ac deck of commit 62b07b7 (`signoff sim signoff/mastertrim.toml ac --corner ss --at vdd=1.98 --at temp=-40`) needed gmin stepping on every one of its ten operating points. On the third, the DAC trial at code 16, gmin and source stepping both failed and ngspice fell back to a transient operating point. That fallback runs only 10 µs, so the injection gates were left at 0.64 V instead of 0.90 V, and the search took its decision from that state. A transient of the same circuit started with 0.2 V on the OTA outputs and the integrator in reset stayed below 0.35 V for 200 µs and reached 0.90 V only by 400 µs, so the OTA's start-up path is slow, and Newton from 0 V stalls in the same region.

Three causes were found by running the deck's operating point with gmin and source stepping turned off and reading ngspice's last node voltages:

- From 0 V the servo OTA's inputs sit below its tail's threshold, a slow state in which Newton creeps by a few millivolts per iteration.
- A DAC trial that turns units on makes the summing node of mt_dac overshoot by tens of volts.
- The VGA outputs swing by volts in the first iterations, and the sign inverter of mt_dac can settle into a two-iteration cycle when its on-device has no drain-source voltage.

The channel fixture now gives nodesets on the servo summing nodes and OTA internals, the DAC summing node, the comparator's latch outputs and the VGA outputs, and each deck adds the OTA outputs, whose names differ between the closed and the opened channel. Every channel deck also turns the transient fallback off (`optran 1 1 1 0 10u 0`) and sets `strict_errorhandling`, so an operating point that cannot be found ends the run with exit code 1 instead of leaving an unsettled state.

The runs after the fix hold no "Transient op" line. At the R18 crossing (ss, 1.98 V, -40 C) every operating point of ac, im3, loops, noise and comparator converges directly. Elsewhere, mostly at -40 C, some operating points still need dynamic or true gmin stepping, which ends in a true DC solution. Their last Newton iterations cycle between two states on devices that conduct no current at zero drain-source voltage: the sign inverter of mt_dac and the degeneration switches of mt_vga. A nodeset on the inverter output cures the first operating point but stops the DAC trials of the other sign from converging, so none is given. The nodeset on the inner net sum of mt_dac must follow the DAC when it is redrawn, because ngspice only warns about a nodeset on a missing net.
