# Include paths of the ac deck under the model testbench

The model testbench runs benches/ac.sp itself at its corner. Its first run stopped with "Cannot read environmental variable ROOT" (tt). signoff expands `$ROOT` in the decks that it runs, but here the deck is run by the testbench's own ngspice call, and ngspice reads `$ROOT` in an include path from the environment. The ngspice wrapper of the command testbenches now sets ROOT to the project's root for every run, so the nested includes of the channel fixture resolve as they do under signoff.
