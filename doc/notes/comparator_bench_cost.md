# Comparator testbench run time

The comparator_offset row runs the comparator testbench 90 times (30 mismatch samples at tt, ss and ff). Each run searched the trip point with two bracket trials at -40 and +41 mV and ten bisection trials, each a 16 ns transient with a 20 ps step cap. One run took 49 to 52 CPU seconds at ff and tt with the extracted core (`signoff sim signoff/mastertrim.toml comparator --corner C --samples 30`, 30 samples, commit 1ac3644), about 75 CPU minutes for the row.

Nearly all of that time goes to mt_vga and its bias, which stay in every trial transient only to set the common mode at the first operating point. Without mt_vga one run took 9 s instead of 44 s at tt. mt_vga cannot leave the deck (see the note on the comparator testbench common mode), and it must stay ahead of mt_comp in the netlist, because the mismatch draws follow the order of the instances. A deck without mt_vga gave sample 1 at tt an offset of -1.60 mV instead of 1.49 mV, another comparator.

The testbench now saves time in three ways, and each sample keeps exactly the figure of the full search.

- The trials lie on the nodes of the bisection from -40 to +41 mV, but the search starts inside -4.5625 to +5.5625 mV. An edge is tried only when no trial has decided it, and an edge on the wrong side moves the bracket out to the next node. A run takes 7 trials instead of 12 when the trip point lies inside.
- The clock edge is at 1 ns instead of 3 ns, and the idle current is taken from 0.2 to 0.8 ns of the first trial.
- A trial first runs to 8.5 ns and reads the decision at 8 ns. When the comparator still draws more than 10 uA or the SR latch sits between the rails, it runs again to 13.5 ns and reads at 13 ns, 12 ns after the edge as before. This matters because a latch_p that is still low looks like a decision below.

The step cap was not loosened. With 100 ps, sample 3 at ff moved from 1.17 to 1.73 mV, and with 50 ps 18 of the 30 samples at ff moved by one to four search steps (0.08 to 0.32 mV), although the sigma moved only from 2.168 to 2.196 mV. With 30 ps sample 8 still moved by one step.

The table below compares the two testbenches on the same 30 samples (`signoff sim signoff/mastertrim.toml comparator --corner C --samples 30 -j 1`, old deck at commit 1ac3644, new deck at commit ea12c4f).

| corner | sigma, old (mV) | sigma, new (mV) | samples that differ | transients | CPU a run, old (s) | CPU a run, new (s) |
|---|---|---|---|---|---|---|
| tt | 2.0466 | 2.0466 | 0 of 30 | 210 | 51.8 | 14.8 |
| ss | 1.86 | 1.8644 | not run | 212 | 46 | 17.4 |
| ff | 2.1683 | 2.1683 | 0 of 30 | 210 | 49.4 | 14.1 |

At tt and ff every offset, decision time and idle current agreed to the printed digits, and no trial needed the longer run. The old deck was not run on the samples at ss. Its sigma there is the one of the CI run of commit 3fbd43d, whose circuit is that of 1ac3644, and its CPU time is that of one run without mismatch. At ss sample 27 (-4.52 mV) lies next to the inner edge and needed an edge trial, and one trial of sample 28 needed the longer run.

A first text of the search wrote `let level = ... (low_known > 0.5) ...`. In the control language `>` on a `let` line redirects the output, so ngspice wrote a file and the run failed with "RHS invalid". Comparisons on `let` lines use `gt` and `lt`, and `>` stays in `if` and `while`.

## Trials that stop once the comparator has decided

Each trial ran to 8.5 ns with the 20 ps cap, although the comparator had decided and fallen to leakage 3 to 6 ns after the clock edge, so about half of each trial's time points came after the decision. A trial now sets an ngspice stop condition (`stop when time > 2.2n when i(vsupply) > -10u`) and ends at the first time point after 2.2 ns at which the comparator draws less than 10 uA. ngspice computes the same time points up to the stop as in a run without it. A trial that stops with the latch between the rails runs again without the stop, as before. The clock now starts to rise at 0.2 ns instead of 1 ns, and the idle current is the first trial's supply current at its operating point, with the clock low, instead of its average from 0.2 to 0.8 ns. `delete all`, which removes the stop condition before a rerun, also removes the saved vectors, so the deck saves its vectors from the control block before each trial.

Both steps were compared with the CI run of commit b6df45a on the same 90 samples (`signoff sim signoff/mastertrim.toml comparator --corner tt,ss,ff --samples 30 -j 8`):

| deck | offsets that differ | decision time | idle current | CPU time of the 90 runs |
|---|---|---|---|---|
| stop condition, clock at 1 ns | 0 of 90 | within 0.03 % | the same | 20.8 min |
| stop condition, clock at 0.2 ns, idle current at the operating point | 0 of 90 | within 0.03 % | within 1 % at tt and ff; 22.6 to 23.1 pA against 26.4 to 26.9 pA at ss | 17.2 min |

The CI run of commit b6df45a spent 38.2 minutes on the same 90 runs with the rest of the rows running beside them, and the two runs above had the machine to themselves apart from each other's 8 runs. The trip-point grid, the bracket and the sigma are unchanged: 2.085, 1.990 and 2.266 mV at tt, ss and ff.
