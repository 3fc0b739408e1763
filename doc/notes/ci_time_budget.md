# CI time budget

CI is budgeted at 30 minutes of wall time and 200 CPU minutes on 8 cores, read from `/usr/bin/time -v` around `.ci/run` on a clean clone with an empty HOME. Each run below had the machine to itself.

| CI run at commit | change before it | wall time | CPU time | result |
|---|---|---|---|---|
| 29c5449 | the channel's margin repairs and the new rows | 39.2 min | 253 min | both configurations SIGNOFF PASS |
| ac1f821 | direct Newton iterations limited to 100 (see the note on the iteration limit of the operating points) | 32.3 min | 225 min | both SIGNOFF PASS, every figure of values.csv identical to the run of 29c5449 |
| 39a74ce | tone at a 10 ns step cap, KLU in the transient and ac testbenches | 30.9 min | 198 min | both SIGNOFF PASS, each of the 271 figures of values.csv within 0.3 % of the run of ac1f821, the offsets after trim within 0.8 µV |
| 55e38f7 | the model testbench's transfer curve from an input ramp, the two configurations side by side | 29.4 min | 192 min | both SIGNOFF PASS, the 271 figures of values.csv equal to those of the run of 39a74ce |
| b6df45a | the KLU option moved into one include file; the decks ngspice reads are the same | 32.8 min | 212 min | both SIGNOFF PASS, the 271 figures equal to those of the run of 55e38f7 |
| dd137ff | comparator trials that stop once the comparator has decided (see the note on the comparator testbench's run time) | 34.1 min, not a clean figure | 186 min | both SIGNOFF PASS, the 271 figures equal to those of the run of b6df45a |
| 57ed2a6 | the model testbench's block decks with nodesets; the relaid VGA core, the drawn DAC and comparator extracted in the channel, and their own configurations signoff/mt_dac.toml and signoff/mt_comp.toml | 32.1 min | 220.5 min | mastertrim, mt_vga and mt_dac SIGNOFF PASS; mt_comp SIGNOFF FAIL, because one run at tt stopped in the comparator testbench's outer bracket (see below) |
| afbfaa9 | the comparator testbench's lower bracket edges composed correctly | 33.5 min | 240.6 min | all four configurations SIGNOFF PASS, the channel's 271 figures equal to those of the run of 57ed2a6 |

## Where the time went

The table gives the sum over each testbench's runs of each run's time from its deck to its last output file, in the run of commit ac1f821. Each run is one single-threaded process, so this is close to its CPU time, and it also counts the waiting of a run while all 8 cores were busy.

| testbench | runs | minutes |
|---|---|---|
| trim | 60 | 120.9 |
| comparator | 90 | 27.2 |
| im3 | 25 | 23.1 |
| tone | 3 | 14.1 |
| ac | 36 | 9.8 |
| model | 3 | 7.3 |
| trim_range | 15 | 5.0 |
| sar_flow | 1 | 4.5 |
| noise | 13 | 3.7 |
| loops | 3 | 1.1 |

A trim run takes about 70 CPU seconds with two or three other simulations on the machine and 100 to 146 s with all 8 cores busy, as in CI. ngspice's own accounting of one trim run at tt (`rusage all`) gave 74 of 99 s to loading the devices, 14 s to factoring and solving the matrix and 3 s to truncation error, over 5907 accepted and 1554 rejected time points. 4431 of the 5091 time points of the search fall within 50 ns after a clock edge, where the DAC steps and the comparator regenerates.

## Steps after the run of ac1f821

Each step was tried on copies of the run folders of the CI run of ac1f821, with signoff's .spiceinit beside them, eight at a time.

| step | runs compared | figures | CPU time | kept |
|---|---|---|---|---|
| tone with a 10 ns step cap in place of 2 ns | tone at tt and ss | gains to 0.0001 dB and supply currents to 0.001 µA the same | 68 and 113 s against 196 s at ss before | yes |
| KLU in place of the default sparse solver in the transient and ac testbenches | 25 trim runs, and im3, ac, loops, trim_range, tone and comparator runs | every trim code the same, offsets after trim within 0.8 µV, other figures the same to the fifth digit | 82 to 85 s against 93 to 98 s for a trim run | yes, not in noise and comparator |
| trim with the truncation error tolerance for XSPICE circuits at 7 (xtrtol) instead of the 1 that ngspice sets | 25 trim runs | 4 of 25 codes moved, one by two codes, and the offset after trim of that run by 11.6 mV | 55 s against 93 to 98 s | no |
| trim with xtrtol at 2 or 3 | 2 trim runs | the same codes | 72 to 85 s | no, too little gain for the risk that xtrtol at 7 showed |
| KLU in the noise testbench | 1 noise run | .noise printed nothing | | no |

The comparator testbench was left with the default solver, because its trip point search settles each sample to one step of 0.08 mV and was not compared over all 90 samples.

## Steps after the run of 39a74ce

That run met the CPU budget and missed the wall time by 0.9 minutes. The planted faults took 301 s after the rows, most of it the model testbench at tt, ss and ff one after the other for the fault on the model row, and signoff/mt_vga.toml ran for about 46 s after signoff/mastertrim.toml.

| step | runs compared | figures | time | kept |
|---|---|---|---|---|
| the model testbench's transfer curve from a transient ramp of the input from -70 to +70 mV and back at 5 mV/µs, the two ramps averaged at the 29 levels of the former DC sweep, instead of that sweep, which needed gmin stepping at every point at tt | `signoff sim signoff/mastertrim.toml model -j 3` against the CI run of 39a74ce | every parameter the same but cubic_per_v2: 0.08627, 0.1179 and 0.06367 at tt, ss and ff against 0.08610, 0.1177 and 0.06354, 0.2 % apart; the model row 0.83, 1.21 and 0.79 % as before | the mt_vga block run at tt 58 s against 106 s | yes |
| `make test` runs the two configurations side by side, each into its own log, printed once both have ended | | | up to the 46 s of signoff/mt_vga.toml | yes |

A lone up ramp gave a cubic term 0.24 % above the DC sweep's and points up to 0.29 mV off at the output, from the VGA's lag; the average of the up and down ramps brings the points within 0.1 mV.

## The budget is not held reliably

The runs of 55e38f7 and b6df45a simulate the same decks and give the same figures, yet the second took 3.4 minutes and 20 CPU minutes more: the comparator row's runs alone summed to 38.2 minutes against 26.3, and the trim row's to 124.9 against 116.0. The machine's speed under full load varies by about 10 % from run to run, more than the margin of the run of 55e38f7. Holding the budget needs about a tenth less work, most likely from the trim row, which takes 60 % of the CPU time.


## The run of dd137ff

Three layout sessions worked on the same machine during this run. Two of their Python processes, each on about three cores, were stopped after one to two minutes, and their other work (Magic scripts and extractions) went on. The rows' runs summed to 239 minutes against 186 CPU minutes, so about 53 minutes went to waiting for a core, and the 34.1 minutes of wall time say nothing about the budget. The CPU time is the run's own. The comparator row's 90 runs summed to 28.9 minutes here, including their waiting, against 38.2 in the run of b6df45a.

After that run the model testbench's block decks got the channel fixture's nodesets (see the note on the model testbench's run time), which took its three corners from about 5.8 to 3.5 minutes.

## The three drawn blocks

The run of 57ed2a6 had the machine to itself. Its rows' runs summed to 215.8 minutes for the channel configuration (trim 128.1, im3 25.4, comparator 21.6, ac 12.2, noise 9.3, sar_flow 5.2, tone 5.1, model 4.2, trim_range 3.9, loops 0.7), 24.8 for the comparator configuration's 90 runs, 3.2 for the DAC configuration's 6 and 2.3 for the core's 6. The two new configurations add about 28 minutes of runs, and the channel's own testbenches grew with the drawn DAC and comparator extracted, so CI took 32.1 minutes of wall time and 220.5 CPU minutes, over both halves of the budget.

The comparator configuration failed on one run: its trip point lay below -4.56 mV, where the search moves its bracket outward, and the testbench's list of lower edges had been composed as one number, because ngspice's compose reads "-a -b" as a difference. No sample of the channel configuration had ever reached that path. The list is now composed positive and negated (commit afbfaa9), and all 90 runs of the comparator configuration then gave a figure (`signoff sim signoff/mt_comp.toml comparator --corner tt,ss,ff --samples 30 -j 8`).

The run of afbfaa9 passed in all four configurations and took 33.5 minutes and 240.6 CPU minutes, with `make rc-record` started beside its planted faults in its last two minutes, 20 CPU minutes more than the run of 57ed2a6 for the same channel testbenches, in which the comparator configuration stopped its runs early. Its rows' runs summed to 230.7 minutes for the channel configuration and 32.7, 4.2 and 3.2 for the comparator, DAC and core configurations. Holding the budget now needs about a fifth less work. The trim row (132.9 minutes) and the operating points at -40 C (see the note on them) are where it lies, and neither was cut here without moving figures.

The run of 9ae6770, which adds the four servo_start runs, passed in all four configurations in 15.8 minutes and 113.5 CPU minutes on a different machine of 8 cores with nothing else running. Its rows' runs summed to 107.6 minutes for the channel configuration (trim 59.8, im3 13.1, comparator 9.7, ac 7.0, noise 4.6, servo_start 3.5, tone 3.0, sar_flow 2.5, model 2.1, trim_range 1.7, loops 0.5), 12.0 for the comparator configuration, 1.6 for the DAC configuration and 1.0 for the core's. The same trim runs took 2.2 times as long on the machine of the earlier runs, so the budget is held by this machine's speed and not by a cheaper run.
