# VGA core floorplan

The drawn mt_vga is one cell of about 76 by 188 um, placed by layout/mt_vga.tcl from the kit's device generators. Every device row is centred on one vertical axis. The inp side of the pair (Mp, Mjp, outn, sp, tp) lies to the left of that axis in its wiring and the inn side mirrors it to the right, so that each matched net has a twin of the same length, layer and crossings.

## 1 Floorplan

The rows are stacked from top to bottom in the order of the current path, so that each net runs between neighbouring rows only. The table lists them.

| row | devices | arrangement |
|---|---|---|
| loads | Rln, Rlp | between two dummy resistors of the same length |
| input array | Mp1-16, Mn1-16, Mjp, Mjn | two rows of 17 units in common centroid, one dummy unit at each end of each row |
| degeneration | Rd0, Rd1a-Rd4a, Rd1b-Rd4b | mirrored about Rd0, dummy res_high_po_5p73 at both ends |
| gain switches | Ms1-Ms4 | one row, one finger each |
| tails | Mtp, Mtn | four rows of five segments in common centroid, a one-finger dummy at each row end |
| tail resistors | Rtp1-5, Rtn1-5 | interdigitated ABBA, dummy resistor at each end |

A substrate ring of p tap surrounds the cell and carries vss. Tap strips run across the cell between the rows and join the ring at both ends, because Magic's latch-up rule (LU.2) wants every N diffusion within 15 um of a tap. The ring is the only ground that taps the substrate.

## 2 Input and injection array

Each unit is an nfet_01v8_lvt of W=16 L=0.8, drawn as two fingers of 8 um with the drain in the middle. The first row reads A B A B A B A B P B A B A B A B A from left to right (A = Mp, B = Mn, P = Mjp), and the second row is its complement with Mjn at the centre. Each side therefore has its centroid at the centre of the array in both directions, and the injection pair sits on that same centroid, one unit above the other. The dummy units at the row ends have gate, drain and source on vss.

Drains and sources reach five metal2 tracks drawn over the fingers in the order sp, outn, vss, outp, sn, so that outn and outp have the same neighbours. The gates of both rows drop into one channel between them, holding the inp track, the split injection track (injp to the left of the centre, injn to the right) and the inn track. Every inp stub sits 0.47 um left of its unit's centre and every inn stub 0.47 um right of it, so the two gate nets have the same number of stubs of the same lengths.

## 3 Tails and resistors

The split tails must match, because the degeneration between sp and sn turns any tail current difference into output offset. Each tail is cut into ten segments of five fingers (W=12 L=1.5 a finger), arranged over four rows as A B A B A, B A B A B, B A B A B, A B A B A (A = Mtp). Both sides then share the centroid in x and y. An uneven finger count is spread over the segments by the script.

The load, degeneration and tail resistors are res_high_po bars standing side by side with their top heads level. The loads are grouped between two dummies. The degeneration halves of each gain step sit at equal distances either side of Rd0, and the tail resistors alternate A B B A between the two sides with a dummy at each end. Dummy resistors have both heads on vss.

## 4 Wiring

Horizontal wiring is metal2 and vertical wiring metal1, except the stubs from the degeneration resistors down to their switch channel, which are metal3 to clear the switch stubs rising into the same tracks. Nets that leave a row reach vertical metal3 lanes outside the array: outn, sp and tp on the left, and outp, sn and tn at the mirrored places on the right. vtail has one lane on the left. The ports are labelled on metal in the top cell: vss on the ring, vdd, inp, inn, injp, injn and gsel0-gsel3 on their metal2 tracks, and outp, outn and vtail on their lanes.

## 5 Sizes

Every size sits in one block at the top of the script (widths, lengths and finger counts of the units, tails, resistors and switches). The rows are built from those values, so a changed tail, resistor length or load needs a one-line edit and `make layout`. The switches are drawn with one finger, because with two fingers at L=0.15 the generator staggers the gate contacts between top and bottom and the gate bar no longer reaches both.

A trial resize in a copy of the project (tails W=240 L=1.5 nf=48, tail resistors L=10.4, loads L=17.2, Rd0 L=26.1, Rd4a/b L=6.3, changed alike in the schematic and in the size block) passed drc and lvs of `signoff run signoff/mt_vga.toml --only drc,lvs` with no other edit.

## 6 Results

The drawn core was checked by `signoff run signoff/mt_vga.toml` at commit 1b41949 (SIGNOFF PASS), after the resize for the input common-mode and trim ends. The table gives its figures.

| figure | value |
|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 |
| LVS against build/lvs/mt_vga.spice | match |
| area | 14,311 um² |
| extracted wiring capacitance | 750 fF |
| planted layout fault (Mjp gate on injn) | caught by lvs |

The vga testbench gives the input-referred noise of the extracted core at 1 MHz and 16 dB (row vga_noise, limit 8 nV/√Hz) in the same run, as listed below.

| corner | -40 C | 85 C |
|---|---|---|
| tt | 4.55 nV/√Hz | 6.24 nV/√Hz |
| ss | 4.92 nV/√Hz | 6.72 nV/√Hz |
| ff | 4.19 nV/√Hz | 5.77 nV/√Hz |

Before the resize, with the extracted core in the channel configuration, the channel testbenches at tt gave the figures below (`signoff sim signoff/mastertrim.toml ac --corner tt` and `... noise --corner tt` at commit 402d4f8). The schematic column is the same pair of runs on a copy of that commit with the channel configuration as it was before mt_vga got its layout key, so that the core is its simulation netlist with junction areas and estimated wire loads. The other blocks are schematics in both columns.

| figure | extracted core | schematic |
|---|---|---|
| bw_mhz at -40 C | 16.50 | 16.63 |
| bw_mhz at 85 C | 15.45 | 15.54 |
| hp_khz at -40 C | 3.14 | 3.13 |
| hp_khz at 85 C | 3.07 | 3.06 |
| vn_1mhz_nv at 27 C | 6.03 | 6.05 |
| vn_1mhz_nv at -40 C | 5.26 | 5.28 |
| vn_1mhz_nv at 85 C | 6.66 | 6.68 |

Note that `--schematic` in the channel configuration now takes the LVS netlist of mt_vga, which has no junction areas and no wire loads, and reads 17.19 and 16.12 MHz for bw_mhz at tt.
