# Comparator testbench: long rerun after an unstopped trial

With the drawn comparator, 9 of the 30 mismatch runs at ss of `signoff run signoff/mt_comp.toml` gave no value (commit f0b341a, samples 1, 6, 7, 8, 9, 12, 17, 22 and 28). Each ended with "meas tran decision find outdiff at=12.2n failed!" and "comparator: no decision", and tt and ff gave a value in all 60 runs.

The failing trials lie within 0.1 mV of the trip point, where the latch regenerates slowly. In sample 7 at -3.61 mV the first transient ran the full 7.7 ns without meeting its stop condition, and at 7.2 ns the latch had decided (-1.62 V between latch_p and latch_n) but the comparator still drew 73.6 uA, because ln was still rising (1.29 V). The testbench then reruns the trial to 12.7 ns. That rerun is preceded only by `destroy all`, so the stop condition of the first transient (`stop when time > 2.2n when i(vsupply) > -10u`) is still set, and the rerun stops near 8 ns, once the current has fallen below 10 uA. The measurement at 12.2 ns then lies outside the data and fails. The rerun to 7.7 ns avoids this with `delete all` and a new `save` line before its transient, but the rerun to 12.7 ns is only reached without them when the first transient was not stopped.

Copies of the nine failing decks with `delete all` and the `save` line of the other rerun put before the 12.7 ns transient each printed an offset. The CI runs of the channel configuration, whose comparator is the schematic with estimated wire loads, gave a value in every run. That comparator decides 10 to 25 % faster at ss than the drawn one (note on the comparator layout, section 4).

The 12.7 ns rerun now clears the stop condition and gives its `save` line first, as the 7.7 ns rerun does. The runs that gave a figure before the change took the same path as before, because a stopped rerun could only fail.
