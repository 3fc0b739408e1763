# Record targets at several corners

The first `make model-parameters` at three corners stopped after tt with "no value printed for noise_dac_code". The model testbench's noise run echoes its DAC code and residual inside the block deck, whose log the command's own output does not carry. The testbench now reads both from that log and prints them, and the parameter set stores them.

`make settling` then ran on the parameter set of tt alone, made a settling record from it and stopped at the missing set of ss. That record was reverted.

The first `make gain-step` at tt and ss wrote the record of tt into records/ before the run at ss, so the record of ss named its commit as changed (`acdd9f4-dirty`). The record targets that run several corners now write into build/records/out and copy the records into the project once every run has ended, and the gain step records were made again from a clean tree.
