# Bias start-up states of the startup bench

The startup bench first held one dead state with the supply up, in which every n-side node starts at 0 V and every p-side node (pbias, pout, vbp) at the supply. That state gives every device zero gate drive, but it is not the state named by the start-up requirement, which has every bias node at 0 V. A third instance (x3) now starts with every internal and output node of mt_bias at 0 V and the supply already up. iref_ua is the smallest reference current of the three instances and startup_off_ua the largest start-up device current.

Without the fault the three instances settle to the same point. The table below gives the figures of the startup bench as run by `signoff sim` at each corner.

| corner | iref_ua | startup_off_ua | ibias_ua |
|---|---|---|---|
| tt | 9.95 | 4.3e-8 | 30.0 |
| ss | 6.60 | 3.0e-11 | 19.7 |
| ff | 14.8 | 2.8e-6 | 44.9 |

With the planted start-up fault applied to a copy of the tree, all three instances stay dead, and iref_ua reads 7.3e-8 at tt, 9.4e-11 at ss and 3.2e-6 at ff (startup bench, `signoff sim`). The all-zero instance alone carries 7.5e-8 uA at tt, so a p-mirror gate at 0 V does not restart the core with the fault in place.

A dead core carries only leakage (about 1e-16 A at ss), which could come out slightly negative. The bench therefore tests its measurements against sentinels far outside any real current (-1 A and 1 A) rather than against zero, so a dead core reports a figure below the limit instead of a failed run.
