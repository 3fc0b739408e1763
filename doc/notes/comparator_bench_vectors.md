# Comparator bench vectors across transients

An earlier text of the comparator bench tested the idle-current measurement `idle` in its bracket check after `destroy all` had removed the first transient's plot. ngspice printed "Warning from checkvalid: vector idle is not available or has zero length", and the sign-off treats that line as an error, so every mismatch sample of the comparator_offset row gave no value. The check now reads idle_ua, which is made before the first transient together with every other value that must outlive a trial, and the logs of the runs below hold no checkvalid warning.

The table below gives the offset sigma of the comparator bench over 30 mismatch samples (`signoff sim ... comparator --samples 30`).

| corner | offset sigma (mV) | offset range (mV) |
|---|---|---|
| tt | 2.04 | -3.65 to 3.55 |
| ss | 1.73 | -3.73 to 3.39 |
| ff | 2.53 | -4.36 to 5.05 |

These draws are not the ones of the scratch mismatch runs behind the offset sizing note, so the figures differ slightly.
