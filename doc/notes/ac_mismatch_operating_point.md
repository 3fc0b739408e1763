# Operating point of one ac mismatch sample (R18)

In the CI run of commit 0d710ef, sample 5 of the row hp_corner_mismatch at ss (1.62 V, -40 C, seed 5) ended without a figure. The ac deck's static DAC search failed at trial code 34: Newton, dynamic and true gmin stepping and source stepping all failed. The transient fallback is off in every channel deck, so the run stopped. The other 29 samples, and the same sample at commit 9235af1 before the tail mirrors were scaled, found their operating points.

The case was reproduced outside signoff by running that sample's deck with only the trial code 34 applied (`ngspice -b` with signoff's .spiceinit, 2026-12-20). Each result below comes from one such run.

- Allowing the fallback, the 10 µs transient ended with the servo OTA's outputs at 12 mV and its input pair off. The same op, started from nodesets at that state with the fallback off, converged to the normal state with the OTA outputs at 0.91 V. So the state the fallback found was an unsettled transient, not a second DC solution. The note on the servo OTA's false state in reset covers the real one, which is repaired.
- Removing any one of several nodesets, or all of them, let the op converge. Changing the output nodesets from vdd - 0.75 V to 1.0 V did not. Raising itl1 to 2000, gminsteps to 100 or srcsteps to 50 did not either. Newton's path here depends on small changes of its start, so a new nodeset would only move the failure to another sample.
- `.option rshunt=1e12`, a 1 TΩ resistor from every node to ground, let it converge, with 0.983178 V on outp against 0.983175 V in the run without the shunt that converged after a nodeset was removed. The servo has several high-impedance nodes: the integrator inputs behind 1 MΩ, the injection gates behind 1 MΩ, and the MIM plates. The shunt keeps the Newton matrix regular there. Its noise current, 0.13 fA/√Hz a node, is far below that of the 1 MΩ resistors, 130 fA/√Hz.

The channel fixture now sets rshunt. It also holds the one set of starting points that every channel deck uses. Before, there were two sets: the fixture's own, and benches/channel_nodeset.spice, which trim and trim_range included on top of it with other values on six nets. The merged set is the typical solution of the former channel_nodeset.spice, with the SR latch set. trim_range also turns the transient fallback off now, as every other channel deck does. In the first full run after the merge, the loops deck stopped with a nodeset syntax error. Its opened channel has no xchan.cmc, xchan.ota_op or xchan.inj_p, and with strict_errorhandling a nodeset on a missing net ends the run. Those nets now sit with the closed channel's instance in one include, benches/channel_closed.spice, and the fixture names only nets inside mt_channel_core.

The table gives the convergence aids logged by the full `signoff run signoff/mastertrim.toml` of commit 0f8853c (2026-12-20), which ended SIGNOFF OPEN with only the model and the logic pending. Each entry counts run logs. No log holds a transient operating point, and no run ended without an operating point.

| testbench | run logs | with gmin stepping | with source stepping | figure |
|---|---|---|---|---|
| ac | 36 | 12 | 0 | hp_khz 1.86 to 3.60 over all 30 mismatch samples |
| noise | 7 | 3 | 0 | |
| im3 | 15 | 7 | 0 | -47.5 dBc worst (ff, 1.62 V, 85 C) |
| tone | 3 | 2 | 0 | |
| trim | 60 | 20 | 0 | |
| trim_range | 15 | 3 | 2 (tt and ff, 1.98 V, -40 C) | 29.5 mV worst (ff, 1.62 V, 85 C) |
| loops | 15 | 7 | 0 | |
| comparator | 90 | 17 | 0 | |
| startup | 3 | 0 | 0 | |

Attempt 1, nodesets, was the R18 repair of the note on operating points of the channel benches, and it left this sample. Attempt 2, more iterations and smaller gmin and source steps, failed, as listed above. Attempt 3, the shunt, passed. Ops that need gmin stepping still end in a true DC solution, and the counts are given in the review record.
