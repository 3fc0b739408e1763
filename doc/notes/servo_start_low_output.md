# Held servo amplifier stuck low after a low start

## Failure

With the integrator in reset each OTA output is tied to an input, so the OTA's input common mode is its output common mode. Started with its outputs at 0.3 V and cmc at vdd (benches/servo_start.sp, the closed channel at 16 dB with 15 mV at the input), the held OTA at ss and -40 C did not come back:

| point | OTA output CM from vcmi, last 60 µs of 150 µs |
|---|---|
| ss, 1.62 V, -40 C | 665.8 mV |
| ss, 1.98 V, -40 C | 1028.3 mV |
| tt, 1.98 V, -40 C | 0.62 mV, settled only after 28 µs |
| the nine other points of corner × 1.62/1.98 V × -40/85 C | 0.54 to 1.59 mV, settled within 2.5 µs |

(`signoff sim signoff/mastertrim.toml servo_start --corner tt,ss,ff --at vdd=1.62,1.98 --at temp=-40,85` at commit d765926.)

At ss, 1.62 V, -40 C the outputs flew to vdd within 0.5 µs, cmc slewed down to 0.43 V by 2 µs, and the outputs fell to 0.29 and 0.18 V by 5 µs, below the input pair's turn-on, and stayed below 0.3 V to the end of the run with cmc back at vdd. The first-stage node xn then sat at 0.93 V: the loads were off (cmc at vdd), the input pair was off, and the only pull-down was the clamp M13/M14 (pfet_01v8, W 0.42, L 2, gated by the outputs), in weak inversion at 0.66 V of Vsg. With 0.69 V of Vsg, M5 and M6 gave less than the 10 µA that M7 and M8 sink. The channel's output offset read 100.8 mV against 95.0 mV after the repair, because the starved injection pair raises the gain.

## Cause

Two things together. The CMFB controls only the first-stage loads, so once the input pair is off it can turn the loads off but cannot pull the first-stage nodes down; only the clamps could, and at ss, -40 C their threshold leaves xn too high. And the large-signal common-mode loop overshoots: the CMFB's output filter (9 pF) slews at a few µA while the second stage swings the outputs rail to rail in a fraction of a microsecond, so a start that escapes is thrown to vdd and back below the pair's turn-on before cmc recovers.

## Fix

A start-up branch in mt_ota replaces M13 and M14. MD1 and MD2 (nfet_01v8_lvt, W 0.42, L 1, gates on outp and outn) hold node su low against the current of MDP (pfet_01v8, W 0.42, L 2, on vbp) while either output is up. When both outputs are below the detectors' threshold, su rises and MK1 and MK2 (nfet_01v8, W 1, L 0.5) pull xn and xp down, so the second stage lifts the outputs whatever cmc does. The same branch catches the fall after the overshoot, above the pair's turn-on. In operation su sits at 11 to 19 mV (ss, -40 C to ff, 85 C), so MK1 and MK2 are off (8 pA at ff, 1.98 V, 85 C), and MDP draws 0.9 to 1.5 µA (ss, 1.62 V, -40 C to ff, 1.98 V, 85 C, operating points of the servo_start netlists).

The waveforms above come from a copy of the testbench that saves the inner nets, run by hand on the netlists of each commit.

Kept as they were: the two-stage OTA, the continuous-time CMFB and the reset arrangement of mt_integ. A reset that holds the OTA's inputs at vcmi would drive the OTA's offset current into vcmi, and a CMFB acting on the second stage would change the loops that the phase-margin rows hold.

## After

| start | points | OTA output CM from vcmi | settled after |
|---|---|---|---|
| outputs 0.3 V, cmc at vdd | corner × 1.62/1.98 V × -40/85 C | 0.54 to 1.59 mV | 1.0 to 3.2 µs (ss, 1.98 V, -40 C the slowest) |
| outputs 0 V, cmc at vdd | ss at 1.62 and 1.98 V, -40 C; ff, 1.98 V, 85 C | 0.56 to 1.59 mV | 0.9 to 2.8 µs |
| outputs at vdd, cmc at 0 V | the same three points | 0.56 to 1.59 mV | 1.5 to 3.6 µs |

The first row is the same command at commit 400e7c7; the other two are copies of the testbench with the `.ic` line changed, run by hand on the same netlists. At ss, 1.62 V, -40 C the channel's output offset then reads 95.0 mV, the operating point's value.
