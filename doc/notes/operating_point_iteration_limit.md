# Iteration limit of the operating points

The CI run of commit 29c5449 on a clean clone took 39.2 minutes of wall time and 253 CPU minutes on 8 cores, against the budget of 30 minutes and 200 CPU minutes. Its longest runs were all cold: im3 at tt, 1.98 V, -40 C took 492 s, trim_range at ff, 1.98 V, -40 C 415 s, noise at ff, -40 C 381 s, ac at ff, -40 C 337 s, against 29 s for im3 at tt, 27 C (wall time of each run from its run folder).

## Cause

The channel fixture set the direct Newton limit (itl1) to 2000 iterations, from the time before the node shunt and the merged starting points (see the note on the operating points of the channel testbenches). Today most cold operating points do not converge directly at all: their Newton iterations cycle between two states on devices that conduct no current at zero drain-source voltage, and they end in dynamic or true gmin stepping. Each of them first spent 2000 iterations of the whole channel. The im3 run at tt, 1.98 V, -40 C has 13 such operating points, eight in its DAC search. Over the CI run, 95 operating points of im3, 56 of ac, 21 of noise, 20 of trim, 12 of trim_range, 11 of tone and 7 of loops started gmin stepping.

## Fix

The limit is back at ngspice's default of 100. In the runs compared below, every operating point ended in the same solution with either limit, including those that needed gmin stepping and the four of trim_range at ff, 1.98 V, -40 C that also needed source stepping.

Copies of the CI run's run folders were run with the limit at 2000 and at 100, with signoff's .spiceinit beside them, eight at a time on the 8 cores. The figures below are CPU seconds from /usr/bin/time.

| run | 2000 | 100 | figures |
|---|---|---|---|
| im3, tt, 1.98 V, -40 C | 369 | 79 | same to every printed digit, output waveform file identical |
| trim_range, ff, 1.98 V, -40 C | 384 | 110 | same to every printed digit |
| tone, ss | 217 | 196 | same, waveform files identical |
| ac, ss, mismatch sample 5 | 61 | 26 | same to every printed digit |
| trim, ss, -15 mV, mismatch sample 4 | 76 | 71 | same to every printed digit |

A first try ran the copies without signoff's .spiceinit. ngspice then used no compatibility mode instead of hsa and several threads, and the DAC search of the same ac sample landed two codes lower in the run with the limit at 100, which looked like a different solution. With the .spiceinit both limits agree. A copied run folder must take the .spiceinit from build/signoff/NAME/spice with it.
