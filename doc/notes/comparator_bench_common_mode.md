# Comparator bench common mode

The comparator bench of commit 62b07b7 set its input common mode at vdd - 0.8 V, which is 0.82 V at ss and 1.18 V at ff. During the trim the comparator sees the VGA outputs at 16 dB with the integrator in reset and the DAC at mid-code, and these sit elsewhere. The bench now solves the whole channel in that state at its first operating point, reads back its control nets, and puts the comparator's input common mode at the mean of outp and outn.

The table below gives the common mode found and the trip point's common mode at the three corners (`signoff sim signoff/mastertrim.toml comparator --corner C --samples 0`, schematic, no mismatch).

| corner | old common mode (V) | channel common mode (V) | decision time (ns) |
|---|---|---|---|
| tt | 1.00 | 1.023 | 2.10 |
| ss | 0.82 | 1.054 | 3.93 |
| ff | 1.18 | 0.958 | 2.05 |

At ss, 1.98 V and -40 C the channel sits at 1.366 V.

The channel cannot be dropped after its operating point. A second pass after `alterparam` and `reset` needs `.if`, and any `.if` in the deck makes ngspice report the kit's resistor and capacitor parameters as undefined, which ends the run. The channel therefore stays in the circuit for every trial transient, and one run of the bench now takes about 60 s at each corner instead of about 3.5 s. The comparator_offset row runs 30 samples at three corners, so the sign-off spends about 90 CPU minutes on it.
