# Comparator layout: systematic offset from the wiring

The first drawn mt_comp passed DRC and LVS, and each net of the ln side carried the same wiring capacitance as its twin within 0.1 fF (ln 19.80 against lp 19.76 fF, dn 16.78 against dp 16.87 fF). Yet without mismatch the extracted comparator tripped at +4.10 mV, with a decision time of 3.18 ns, where the schematic trips at -0.01 mV (`signoff sim signoff/mt_comp.toml comparator --corner tt --samples 0`, commit 1183096).

The cause was the distribution of that capacitance rather than its total. Every net that crosses the axis (ln and lp, dn and dp, inp and inn) had its own track, so ln lay next to the vdd strip and lp next to the vdd track, and each track had different moving neighbours. The comparator reacts to the coupling to nets that move during the decision, not only to the total. Copies of the extracted netlist with one coupling pair made equal gave the sensitivities below.

| coupling made equal | difference before | offset after |
|---|---|---|
| none | | +4.10 mV |
| every pair | | -0.01 mV |
| ln and lp to vdd | 0.93 fF | +0.06 mV |
| ln and lp to clk, after the first repair | 0.027 fF | -0.01 mV |

About 4 mV per fF of load difference on ln or dn, and about 17 mV per fF of coupling difference from clk to ln, leave no room for wiring that is only equal in total.

The wiring was therefore made the mirror image of itself. A pair of nets that crosses the axis now lies on two tracks, each holding the left half of one net and the right half of its twin, and the two nets change tracks at one crossing on the axis. Only that crossing differs between the sides (one net steps in metal1, its twin passes in metal3). The clk track between the latch rows is split at the axis, each half reaching its own clk lane, so that no clk wire passes near a crossing. The two middle input units stand 1.6 um further apart, so that the crossing of dn and dp in the input rows keeps clear of their tail stripes. The same simulation then gave +0.06 mV (commit 6a3b81e).

The crossings are small but not negligible. Once the lanes had moved next to the axis to cut the load of the output logic, the offset was -0.25 to -0.33 mV, and the choice of the net that takes the metal1 step moves it by up to 1 mV for each crossing of ln and lp. The two crossings of dn and dp in the input rows cancel, because the two rows give the step to different nets. For the three crossings in the latch section all 16 choices were simulated at tt and ff (`signoff sim signoff/mt_comp.toml comparator --corner tt,ff --samples 0`). They gave -1.28 to +2.68 mV at ff (one choice gave no value at tt, in the testbench path of the note on its long rerun), and one choice gave -0.01 mV at both corners: ln steps above the pfet row and between the latch rows, and lp and dn step under the nfet row. With that choice the extracted comparator trips at -0.01 mV at tt, ss and ff, as the schematic does at each of them (`--schematic`), which is within the 0.08 mV step of the search (commit f0b341a).
