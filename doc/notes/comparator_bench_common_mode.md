# Comparator bench common mode

The comparator bench of commit 62b07b7 set its input common mode at vdd - 0.8 V, which is 0.82 V at ss and 1.18 V at ff. During the trim the comparator sees the VGA outputs at 16 dB with the integrator in reset and the DAC at mid-code, and these sit elsewhere. The bench now solves the whole channel in that state at its first operating point, reads back its control nets, and puts the comparator's input common mode at the mean of outp and outn.

The table below gives the common mode found and the trip point's common mode at the three corners (`signoff sim signoff/mastertrim.toml comparator --corner C --samples 0`, schematic, no mismatch).

| corner | old common mode (V) | channel common mode (V) | decision time (ns) |
|---|---|---|---|
| tt | 1.00 | 1.023 | 2.10 |
| ss | 0.82 | 1.054 | 3.93 |
| ff | 1.18 | 0.958 | 2.05 |

At ss, 1.98 V and -40 C the channel sits at 1.366 V.

The channel cannot be dropped after its operating point. A second pass after `alterparam` and `reset` needs `.if`, and any `.if` in the deck makes ngspice report the kit's resistor and capacitor parameters as undefined, which ends the run. With the whole channel in every trial transient one run took about 60 s at each corner instead of about 3.5 s, about 90 CPU minutes over the 90 runs of the comparator_offset row.

The bench therefore keeps only what sets that common mode: mt_vga at 16 dB with mt_vga_bias and mt_bias, the source of 500 Ohm and 2 pF a side, and the injection gates on the sensed input common mode, where the servo in reset holds them. The DAC at zero magnitude draws nothing and the integrator's 1 MOhm inputs take about 0.1 uA, so the common mode found this way lies within a few millivolts of the channel's (1.025 V against 1.017 V at tt, `signoff sim signoff/mastertrim.toml comparator --corner tt --samples 2`, 2026-12-20). One run then takes about 45 s with the extracted core, whose tails extract as 100 separate fingers, so the row costs about 68 CPU minutes.

At ff, 1.98 V and -40 C the operating point settles with the SR latch set in spite of its nodeset. A trial that decides high then shows no rising edge on latch_p, so the delay measure found nothing and the run was voided (11 of 30 samples with the old bench, 16 to 21 of 30 with this one, `signoff sim signoff/mastertrim.toml comparator --corner ff --at vdd=1.98 --at temp=-40`). The latch's starting state is now held with `.ic` instead of `.nodeset`, which pins it through the operating point of each trial.
