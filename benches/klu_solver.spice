* ----------------------------------------------------------------------------
* klu_solver.spice       KLU in place of ngspice's default sparse solver
* ----------------------------------------------------------------------------
* Included by the transient and ac testbenches of the channel. In the runs
* compared it gave the same figures to the fifth digit and every trim code
* unchanged, at about 13 % less CPU time in the trim testbench (see the note
* on the CI time budget). ngspice 45 runs no .noise with KLU, so the noise
* testbench and the model's block runs keep the default.
.option klu
