# VGA core floorplan

The drawn mt_vga is one cell of 70.7 by 227.0 um, placed by layout/mt_vga.tcl from the kit's device generators. Every row is centred on one vertical axis and mirrored about it. The inp side of the pair (Mp, Mjp, outn, sp, tp) has its wiring on the left of that axis and the inn side mirrors it on the right, so that each matched net has a twin of the same length, layer and crossings.

## 1 Floorplan

The rows are stacked from top to bottom in the order of the current path, so that each net runs between neighbouring rows only. The table gives each group, its drawn area (gate area for transistors, body area for resistors) and the reason for its place.

| row | devices | area | arrangement and reason |
|---|---|---|---|
| loads | Rln1-4, Rlp1-4, two dummy columns | 72.4 um² a side | four columns of two bars in series, A B B A; vdd enters at the top and the outputs leave at the bottom, next to the array |
| input array | Mp1-16, Mn1-16, Mjp, Mjn | 217.6 um² a side, 13.6 um² each injection unit | two rows of 18 units, common centroid; the injection units share the array's centroid |
| degeneration | Rd4, Rd3, Rd2, Rd1 sections, Rd0 | 21.8, 3.4, 9.2, 19.0 um² a half, 28.2 um² | one row per section, lying, mirrored about the axis, in order of falling conductance from the array down |
| gain switches | Ms1-Ms4 | 0.6, 0.9, 1.5, 3.0 um² of gate | each between the two inner heads of its own section |
| tails | Mtp, Mtn | 900 um² a side | four rows of five segments in common centroid, a one-finger dummy at each row end |
| tail resistors | Rtp1-20, Rtn1-20, two dummy columns | 169.2 um² a side | ten columns of two bars in series per side, ABBA, straight above the ground bus |

A substrate ring of p tap surrounds the cell. Tap strips cross the cell between the rows and join the ring at both ends, because Magic's latch-up rule (LU.2) wants every N diffusion within 15 um of a tap. The ring and the ground bus form the only ground that taps the substrate.

## 2 Input and injection array

Each unit is an nfet_01v8_lvt of W=17 L=0.8, drawn as two fingers of 8.5 um with the drain in the middle. The first row reads A B A B A B A B P N B A B A B A B A from left to right (A = Mp, B = Mn, P and N one finger of Mjp and of Mjn), and the second row is its complement. Each side has its centroid at the centre of the array in both directions, and so has each injection unit, whose two fingers stand one in each row in the two centre columns. The dummy units at the row ends have gate, drain and source on vss.

Drains and sources reach five metal2 tracks over the fingers in the order sp, outn, vss, outp, sn. The gates of both rows drop into one channel between them with the tracks inp, injp, injn and inn. The inp stubs sit 0.47 um left of each unit's centre and the inn stubs 0.47 um right of it, and the injection stubs 0.27 um either side of their finger, so that the stubs of the two rows never meet.

## 3 Degeneration and gain switches

Each gain section lies in its own row: Rdka from the sp head on the left, the switch Ms_k on the axis, Rdkb to the sn head on the right. The switch's stripes reach the inner heads through metal2 plates as long as the switch, and a switch wider than 10 um is a stack of fingers on one poly line (Ms4 is two of 10 um). Rd0 lies alone on the axis. Both outer heads of every row are at the same height and reach the metal4 spines of sp and sn through metal3 straps that carry only the signal current of their own section. The section with the most conductance at 16 dB (section 4) sits nearest the array and Rd0 farthest.

## 4 Tails and resistors

The split tails must match, because the degeneration between sp and sn turns any tail current difference into output offset. Each tail is cut into ten segments of five fingers (W=12 L=1.5 a finger), arranged over four rows as A B A B A, B A B A B, B A B A B, A B A B A (A = Mtp), so both sides share the centroid in x and y.

The loads and the tail resistors are res_high_po_1p41 bars in columns of two in series, so that a side has an even count that can stand ABBA. Each load is two such columns in parallel and each tail resistor ten, which keeps the totals of the schematic exactly at every corner (3.2 kOhm and 327 Ohm) and keeps the tail resistor unit equal to the unit of the replica in mt_vga_bias. Dummy bars have both heads on vss.

## 5 Wiring

Horizontal wiring is metal2 and vertical wiring is metal1 inside a row. The tracks of sp, sn, tp, tn, outp, outn, inp, inn and vdd carry metal3 over their whole length. Vertical metal4 spines join the rows: two each for sp and sn (at 21 and 16 um either side of the axis) and for tp and tn (at 11 and 5 um), all four with metal5 on top, and two each for outp and outn under their load columns. vtail has one metal3 lane on the left.

The ports are labelled on metal in the top cell. Magic's resistance extraction puts a port's node at its label, so vdd sits on the axis of the vdd bus, vss on the axis of the ground bus under the tail resistors, outp and outn on the axis of their tracks below the loads, and inp and inn on the axis of the gate channel. injp and injn are labelled at the left and right edges of the array, gsel0-gsel3 at the right edge and vtail on its lane. sp, sn, tp and tn carry labels without a port, because the channel testbenches set their starting point by name.

## 6 Sizes

Every size sits in one block at the top of the script (widths, lengths and finger counts of the units, tails, resistors and switches). The rows are built from those values, so a changed tail, resistor length or load needs a one-line edit and `make layout`.

## 7 Results

`signoff run signoff/mt_vga.toml -j 1` at commit b1e7822 ended SIGNOFF PASS. The table gives its figures.

| figure | value |
|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 |
| LVS against build/lvs/mt_vga.spice | 97 devices and 13 ports match |
| area | 16,127 um² |
| extracted wiring capacitance | 1,174 fF |
| planted layout fault (both Mjp fingers on injn) | caught by lvs |

The vga testbench gives the input-referred noise of the extracted core at 1 MHz and 16 dB (row vga_noise, limit 8 nV/√Hz) in the same run, as listed below.

| corner | -40 C | 85 C |
|---|---|---|
| tt | 4.55 nV/√Hz | 6.24 nV/√Hz |
| ss | 4.88 nV/√Hz | 6.70 nV/√Hz |
| ff | 4.19 nV/√Hz | 5.77 nV/√Hz |

The wire resistance of this layout is recorded by `make rc-record` in records/rc_record.txt, and the reasons for the wiring are given in the note on the relayout for wire resistance.
