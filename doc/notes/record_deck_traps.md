# Control-language traps in the gain step and curves testbenches

The first run of the gain step testbench (benches/gain_step.sp, tt) stopped with "control nets do not read back as the gain step": gsel3 stayed at 0 V after the step. The line `alter @vg$k[pwl] = [...]` inside `foreach k` was read as the element pwl of a variable k, so the gain sources kept their DC level while the reset source, written without a loop variable, stepped. The loop variable is now delimited as `@vg{$k}[pwl]`, and the read-back catches the case.

The first run of the curves testbench (benches/curves.sp, tt) found no plot noise1 after its `noise` analysis, because the earlier operating points and ac sweeps of the same run had moved the plot numbering, as the note on control-language traps in the model testbench found for its block deck. The deck now uses `setplot previous` right after `noise`, and reads 1 MHz as point 30 of the sweep after checking that frequency, because `meas` does not work on a noise plot.

The records of `make gain-step`, `make settling` and `make spectrum` name the commit they ran at and mark a worktree with uncommitted changes. Run one after the other, each record made the next one's worktree dirty. Each record was committed before the next target was run.
