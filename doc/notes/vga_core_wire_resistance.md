# VGA core: relayout for wire resistance

The sign-off extracts the drawn core with capacitance only, so its wire resistance is checked outside CI by `make rc-record`. The target extracts every drawn block with Magic's resistance extraction (`extract do resistance`, `extract all`, `ext2sim`, `extresist all`, `ext2spice extresist on`), runs the tone testbench at tt and the noise testbench at ss and 85 C with those netlists and with sign-off's capacitance-only ones, and writes records/rc_record.txt. The wiring is meant to cost nothing measurable: each gain code within 0.1 dB, the noise within 0.2 nV/√Hz, and a systematic output offset below 0.2 mV.

## 1 Layout answers

With resistance extracted, the first layout (commit 8703233) lost 1.18 dB at code 4 and gave 1.16 mV of systematic offset, as the review of the signed-off channel found (R23). The table lists each cause found in it and how the relaid core answers it.

| cause in the first layout | answer in the relaid core |
|---|---|
| switch nets of 34 to 46 Ohm a half-branch through single-cut vias and thin metal | each section lies in one row with its switch between its two inner heads, joined to them by metal2 plates as long as the switch stripes, with via1 along every stripe |
| sp and sn lanes of thin metal3 to one side of the array | sp and sn tracks of 1.3 um metal2 and metal3 over the array, and two metal4 and metal5 spines each, at 16 and 21 um either side of the axis |
| the heads of Rd0 tapped 33 um apart on lanes that carry 208 uA | every degeneration resistor lies across the axis, and its two outer heads reach the sp and sn spines at the same height through straps that carry only the signal current of their section |
| 416 uA of tail current returned through one 0.32 um track and the ring to one corner, away from the replica's ground | the tail resistors stand straight on a 2 um ground bus of metal1, metal2 and metal3, and the vss port sits on that bus, which is where mt_vga_bias's replica is grounded too |
| vdd and the outputs labelled at one end of their tracks | vdd, outp, outn, inp and inn are labelled on the axis, because the resistance extraction puts a port's node at its label |

The replica in mt_vga_bias did not have to be drawn beside the tails, because the vss port of the core is now the point where the tails' current leaves the cell, and the replica's ground is the same net outside it. Its devices are unchanged.

The gradients of R24 are answered in the same layout: the loads are four columns A B B A, each tail resistor ten columns of two bars in series standing ABBA, and each injection unit has one finger in each row of the array. The floorplan note gives the arrangement and the area of every group.

## 2 Traps of the resistance extraction

Three properties of Magic's extresist decide what the record shows, apart from the wiring.

A one-finger transistor is joined to its net at one point of its diffusion, through the diffusion contacts (185 Ohm a cut). For some finger widths that point lies about 90 Ohm from the stripe: a test cell of single nfet_01v8 fingers at L=0.15, wired as in the core and extracted with the same commands, gave 91, 90 and 92 Ohm from the terminal to the metal2 plate for W of 3, 5 and 20 um, and 23, 20, 15 and 9 Ohm for 4, 4.5, 6 and 10 um. Ms4 of W=20 as one finger therefore added about 94 Ohm to each half of section 4 and cost 0.64 dB at code 4. The switches are now drawn as stacks of fingers of at most 10 um on one poly line (Ms4 is two of 10 um), which brought each half of section 4 from 94 to 7 Ohm between the switch terminals and the resistor terminal, read as DC resistance from the extracted netlist.

Each head of a res_high_po resistor is joined through its poly contacts (152 Ohm a cut), which come out at 6 to 12 Ohm for a 1.41 um head and 3 Ohm for a 5.73 um head. The kit's model already holds an end resistance for its heads (rcon, 254.8 Ohm for 1.41 um), so these contacts are counted twice. The sections of 1.41 um resistors carry four heads each, and Rd3 is short, so section 3 gains about 45 Ohm on 1.6 kOhm.

Identical heads do not get the same contact resistance. In the build of b1e7822 the join between the two bars of a column of the loads and tail resistors came out at 11.6 Ohm in some columns and 21.4 Ohm in others, and the lower heads of the loads at 17.9 Ohm to the outn port against 12.1 Ohm to the outp port, although they are drawn alike. The operating point of the tone testbench with no input offset gave 1.28 mV of systematic offset with these contacts, and 0.06 mV with every head contact at 1 mOhm and the rest of the extraction kept.

The record therefore repeats each run with the poly contacts of the resistor heads at 1 mOhm ('heads once'), and the record is met when that run is. It prints the extraction as the commands above give it beside it, with its own verdicts, for each drawn block alone and for all three together.

## 3 Attempts

Each run below is `make rc-record` (tools/rc_record.py) at the commit given. Figures are the change from the capacitance-only run, except the offset, which is the figure with resistance.

| commit | change | code 3 | code 4 | noise, ss, 85 C | offset |
|---|---|---|---|---|---|
| 6629d00 | relaid core, one-finger switches | -0.131 dB | -0.641 dB | +0.370 nV/√Hz | 0.19 mV |
| b1e7822 | switches as stacks of fingers of at most 10 um, inp and inn tracks with metal3 and their ports on the axis | -0.128 dB | -0.127 dB | +0.107 nV/√Hz | 1.28 mV |
| f4c89fb | the same layout, built again | -0.126 dB | -0.127 dB | +0.105 nV/√Hz | 0.19 mV |

Summed by net from the contributors that the noise testbench wrote (noise.txt), the extracted resistors of the two nets of Ms4 gave 0.88 nV/√Hz each of input-referred noise in the run of 6629d00, and inp and inn 0.58 and 0.56 nV/√Hz. In the run of b1e7822 the poly gates and tracks of inp and inn still give 0.50 and 0.48 nV/√Hz, and all extracted resistors 0.99 nV/√Hz together.

The layouts of b1e7822 and f4c89fb are the same, and so is the count of extracted resistors (27,842), but the kit's generator names its cells afresh in every build, and the extraction numbered the nodes and placed the two head contact values of 11.6 and 21.4 Ohm on other columns. The systematic offset with resistance moved from 1.28 to 0.19 mV between the two builds, while the gains moved by 0.002 dB and the noise by 0.002 nV/√Hz.

## 4 Record

The record of f4c89fb (records/rc_record.txt) gives the figures below against the capacitance-only run of the same commit. The last column is the run with every resistor head contact at 1 mOhm.

| figure | C only | with R | change | limit | heads as the kit models them |
|---|---|---|---|---|---|
| gain, code 0 | 0.022 dB | 0.019 dB | -0.003 dB | 0.1 dB | -0.010 dB |
| gain, code 1 | 3.971 dB | 3.941 dB | -0.029 dB | 0.1 dB | -0.032 dB |
| gain, code 2 | 7.983 dB | 7.916 dB | -0.067 dB | 0.1 dB | -0.052 dB |
| gain, code 3 | 11.993 dB | 11.867 dB | -0.126 dB | 0.1 dB | -0.069 dB |
| gain, code 4 | 15.999 dB | 15.873 dB | -0.127 dB | 0.1 dB | -0.084 dB |
| noise at 1 MHz, ss, 85 C | 6.767 nV/√Hz | 6.872 nV/√Hz | +0.105 nV/√Hz | 0.2 nV/√Hz | +0.071 nV/√Hz |
| systematic output offset | 0.000 mV | 0.187 mV | | 0.2 mV | 0.059 mV |
| supply current | 545.6 uA | 540.4 uA | -5.2 uA | | -1.9 uA |
| output common mode | 1.092 V | 1.096 V | +4.0 mV | | +3.1 mV |

With the extraction as the commands give it, codes 3 and 4 miss the 0.1 dB by 0.026 and 0.027 dB, and the offset meets its limit in this build but not in the build of b1e7822. With the resistor heads as the kit models them every figure is met. The remaining loss at codes 3 and 4 comes mostly from the diffusion contacts of the gain switches (185 Ohm a cut along one stripe a side), whose count the schematic's widths fix, and from the sp and sn wiring.
