# Comparator layout

The drawn mt_comp is one cell of 34.4 by 63.1 um (2,172 um² in Magic, 2,196 um² as signoff measures it with the implants), placed by layout/mt_comp.tcl from the kit's device generators. Every row is centred on one vertical axis, and the ln side of the circuit (inp, dn, ln, ln_b, ln_s, outp) is the mirror image of the lp side (inn, dp, lp, lp_b, lp_s, outn) about that axis, in its devices and in its wiring. The sizes are those of the schematic, and cells/mt_comp.sch was not changed.

## 1 Floorplan

The cell is built in four sections from top to bottom, each closed by a substrate tap strip. The order follows the signal backwards, so that the output logic lies as far from the input pair as the cell allows and the tail sits under the pair that it feeds. The table lists the sections.

| section | devices | height |
|---|---|---|
| output logic | Mb1ln*, Mb2ln*, Mb1lp*, Mb2lp*, Msr* | 21.5 um |
| latch and precharge | Mlpn, Mlpp, Mlnn, Mlnp, Mpcln, Mpclp, Mpcdn, Mpcdp | 20.4 um |
| input pair | Minp, Minn | 13.5 um |
| tail | Mtail | 7.7 um |

A p tap ring on vss surrounds the cell and is its only ground that taps the substrate. Tap strips cross the cell between the sections and join the ring at both ends, so that no n diffusion lies more than 15 um from a tap. Each pfet row sits in one n well with an n tap strip along its top.

## 2 Devices

Each device of the schematic is placed as listed below. Gate area is W times L of the schematic device, and footprint is the drawn diffusion of all its units.

| device | drawn as | place | gate area | footprint |
|---|---|---|---|---|
| Minp, Minn | four units each of two 3 um fingers, L=1 | two rows, A B A B over B A B A, a dummy unit at each row end | 24 um² each | 34.4 um² each |
| Mlnn, Mlnp | two units each of W=2, L=1 | one row, A B A B, a dummy at each end | 4 um² each | 6.3 um² each |
| Mlpn, Mlpp | two units each of W=2, L=1 | the pfet row above, each unit over its nfet twin | 4 um² each | 6.3 um² each |
| Mpcln, Mpclp, Mpcdn, Mpcdp | one W=0.84 device each | the pfet row, outside its dummies, dn and dp outermost | 0.13 um² each | 0.61 um² each |
| Mtail | two halves of W=1 | on the axis under the input pair | 0.30 um² | 1.46 um² |
| Mb1*, Mb2*, Msr* | one device each | one pfet and one nfet row, four columns a side | 0.06 to 0.25 um² | 0.31 to 1.23 um² |

The input pair carries the largest share of the offset. Its units form a common centroid in both directions: each side has two units in each row, and the centroids of Minp and Minn both fall on the centre of the array. Each unit has its drain on the middle stripe, so that dn and dp have the smallest junction area that two fingers allow. A dummy unit of the same size with gate, drain and source on vss closes each end of both rows. The two middle units stand 1.6 um further apart than the others to leave room for the crossing of dn and dp on the axis (section 3).

The latch pairs carry the next largest share. Each device is split into two units, and the units of the two sides alternate A B A B across the axis with a dummy at each end (gate, drain and source on vss or vdd). The nfet and pfet units of one side stand exactly above each other, because they share their gate net, so one vertical stub serves both gates.

The precharge devices need no matching beyond equal loading, so they sit at the outer ends of the pfet row, mirrored, where their clk stubs do not cross the latch wiring. The tail is split into two halves on the axis, so that the tail current divides evenly between the two tail lanes.

The two inverters of each side and the NAND pair of the SR latch share one pfet and one nfet row at the top of the cell, 28 um from the nearest input unit. Their columns run from the outside in: first inverter, second inverter, NAND input, NAND feedback.

## 3 Wiring

Horizontal wiring is metal2 on tracks in channels between the rows, and vertical wiring is metal1 stubs from the device stripes and gate contacts. Nets that join several channels do so on vertical metal3 lanes. The lanes of the signal nets run over the rows close to the axis, ln 2.25 um and dn 3.0 um from it, the output logic nets between their columns, and lp, dp and the others at the mirrored places. clk, tail and vdd have lanes outside the rows on both sides, and the clk track between the latch rows is split at the axis so that each half reaches its own lane.

A net of the ln side that crosses the axis (ln and dn in the latch section, dn and inp in the input section) cannot share a track with its twin. Such a pair lies on two tracks, each holding the left half of one net and the right half of the other, and the two nets change tracks at one crossing on the axis. The wiring is then the mirror image of itself everywhere except at the crossings, where one net steps between its tracks in metal1 and its twin passes it in metal3. The note on the comparator's systematic offset gives the reason and the choice of which net takes the metal1 step in each channel. The wiring capacitance of each pair, from `signoff extract signoff/mt_comp.toml mt_comp` at commit f0b341a and summed over every coupling of the net, is listed below.

| net pair | ln side | lp side |
|---|---|---|
| ln, lp | 18.72 fF | 18.69 fF |
| dn, dp | 16.04 fF | 16.10 fF |
| inp, inn | 10.27 fF | 10.22 fF |
| ln_b, lp_b | 4.84 fF | 4.84 fF |
| ln_s, lp_s | 5.83 fF | 5.83 fF |
| outp, outn | 6.44 fF | 6.44 fF |

The tail and supply tracks are 0.5 um wide, and their vias to the lanes and to the ring have two or more cuts. The two tail drains meet in one metal1 bar with a row of cuts onto the tail track, and the input units reach the tail through both source stripes of each unit.

The ports are labelled on metal in the top cell: vss on the ring, inp and inn on their metal2 tracks at the edges of the input array, and vdd, clk, outp and outn on their metal3 lanes.

## 4 Results

`signoff run signoff/mt_comp.toml -j 2` at commit 331049c, whose layout is that of commit f0b341a, gave the figures below in 5.0 minutes of wall time and 9.5 CPU minutes.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS against build/lvs/mt_comp.spice | match |
| pex, wiring capacitance | 163.1 fF |
| area | 2,196.3 um² |
| comparator_offset, 90 runs | 9 runs at ss gave no value |

At tt and ff alone, `signoff sim signoff/mt_comp.toml comparator --corner tt,ff --samples 30 -j 2` at commit f0b341a gave the sigma of the trip point listed below, against the schematic with estimated wire loads in the CI run of commit 55e38f7. The limit is 5 mV.

| corner | extracted layout | schematic |
|---|---|---|
| tt | 2.111 mV | 2.085 mV |
| ff | 2.234 mV | 2.266 mV |

The nine runs at ss fail in the comparator testbench, not in the comparator, as the note on the testbench's long rerun after an unstopped trial explains. Without mismatch the extracted comparator trips at -0.01 mV at tt, ss and ff, where the schematic does (`signoff sim signoff/mt_comp.toml comparator --corner tt,ss,ff --samples 0`, commit f0b341a). Its decision takes 2.60, 4.94 and 2.36 ns at tt, ss and ff in that run, and 1.9 to 3.8 ns at tt, 4.7 to 5.6 ns at ss and 1.5 to 3.0 ns at ff over the mismatch runs of the sign-off that gave a value, against 1.7 to 3.0, 3.4 to 5.5 and 1.3 to 2.5 ns for the schematic with estimated wire loads in the datasheet.
The drawn wiring puts 18.7 fF on ln and 16.0 fF on dn, against the 4.5 and 2.5 fF of the wire-load estimate, which accounts for the slower decision. Without the wiring capacitance of ln and lp the extracted comparator decides in 3.8 ns instead of 4.9 ns at ss (copy of the extracted netlist, commit f0b341a).
