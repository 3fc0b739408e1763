# Trim DAC layout

The drawn mt_dac is one cell of 152.9 by 203.3 µm (31,082 µm²), placed by layout/mt_dac.tcl from the kit's device generators. The 40 pF filter capacitor Cfp (cap_mim_m3_1, 141 by 141 µm) takes 19,881 µm² of that and lies over the cell from 58 µm below its top edge to 4 µm above its bottom edge. Its bottom plate is vdd on metal3, so it screens the wiring below from its own top plate. Every device row is centred on one vertical axis, and the rows follow the current path from the sink units at the top to the source units at the bottom, so each net runs between neighbouring rows only.

## 1 Floorplan

The rows are listed below from top to bottom, with the distance of their devices from the top edge of the cell.

| row | devices | from top (µm) | reason |
|---|---|---|---|
| sink array | Mu1-Mu31, Mfd (four units), 28 dummies | 3.8 to 62.0 | the 35 sink units in one common-centroid array, with Mfd among them because the source line copies the sink current through it |
| sink switches | Mm0-Mm4, Msp, Msn, Mkn0-Mkn4, Min, Mc0-Mc4 | 76.0 to 80.7 | the switches in the middle, so that the summing node sum is one short track, with the compensation devices and bit inverters either side |
| filter resistor | Rfp | 90.6 to 91.9 | drawn across the cell on the substrate between the sink side and the n well, with pdg at its left head and vdacp at its right head |
| source switches | Mmp0-Mmp4, Mtp, Mtn, Mkp0-Mkp4, Mip, Mcp0-Mcp4 | 110.2 to 124.4 | the mirror of the sink switch row inside the n well, with psum as one short track |
| source array | Mup1-Mup31, Mpd (four units), 28 dummies | 136.7 to 198.7 | the 35 source units in one common-centroid array, with the reference diode Mpd among them |

A p tap ring on vss surrounds the cell and is the only ground that taps the substrate. Tap strips cross the cell in every channel between rows and join the ring, because Magic's rules want every N diffusion within 15 µm of a p tap (LU.2) and every P diffusion within 15 µm of an n tap (LU.3). Below a channel of six tracks or more a second strip sits just above the row. The n well covers the whole source side, from 93.8 µm below the top edge down to the bottom ring, and its ties are n tap strips joined by two vertical bars on vdd.

## 2 Unit arrays

Each array holds 35 units in 7 places by 5 (sink) or 5 by 7 (source), closed by a ring of dummies of the same unit: a full row above and below and one unit at each end of every row. Dummies have every terminal on vss (sink) or vdd (source). The sink pattern is given below, from the top row down (bit number, R for a reference unit).

| row | places |
|---|---|
| 1 | 3 4 4 4 3 |
| 2 | 4 3 4 3 4 |
| 3 | R 2 4 2 R |
| 4 | 4 1 0 1 4 |
| 5 | R 2 4 2 R |
| 6 | 4 3 4 3 4 |
| 7 | 3 4 4 4 3 |

Bit 0 takes the centre, bit 1 the two places either side of it, and every other group fills mirrored pairs or quads about the centre, so the centroid of each bit and of the reference lies on the centre of the array in both directions. The source array is the transpose of this pattern, because its units are short and wide (6.9 by 3.8 µm with their well) where the sink units are long (16.6 by 1.6 µm). Mpd, the diode whose gate the source units copy through Rfp, fills the four R places, a quad about the centre. Mfd, four sink units whose current feeds Mpd, sits in the same places of the sink array. The sink array's own reference, the diode Mdd that sets vdac, is in mt_vga_bias and stays there.

## 3 Devices

The table gives each device group with its gate area (W·L of one device).

| device | size (µm) | gate area (µm²) | place |
|---|---|---|---|
| sink units Mu1-Mu31 | nfet_01v8_lvt W=1 L=16 | 16 each | sink array |
| Mfd | four units as above | 64 | sink array, R places |
| source units Mup1-Mup31 | pfet_01v8_lvt W=3 L=6 | 18 each | source array |
| Mpd | four units as above | 72 | source array, R places |
| dummies | as the units of their array | 16 and 18 each | array rings, 28 a side |
| Mm0-Mm4 | nfet_01v8 W=1 (Mm4 2) L=0.15 | 0.15 to 0.3 | sink switch row, centre |
| Msp, Msn | nfet_01v8 W=4 L=0.15 | 0.6 | sink switch row, centre |
| Mmp0-Mmp4 | pfet_01v8 W=2 (Mmp4 4) L=0.15 | 0.3 to 0.6 | source switch row, centre |
| Mtp, Mtn | pfet_01v8 W=6 L=0.15 | 0.9 | source switch row, centre |
| Mkn0-Mkn4, Min | nfet_01v8 W=1 L=0.15 | 0.15 | sink switch row, each beside its bit's Mc (Min beside the switches) |
| Mkp0-Mkp4, Mip | pfet_01v8 W=2 L=0.15 | 0.3 | source switch row, each beside its bit's Mcp (Mip beside the switches) |
| Mc0-Mc4 | nfet_01v8_lvt W=0.42 to 4.22, L=10.1 and 16 | 4.2, 8.5, 16.8, 33.8, 67.5 | sink switch row, outer ends |
| Mcp0-Mcp4 | pfet_01v8_lvt W=0.84 to 13.39, L=6 | 5.0, 10.0, 20.1, 40.2, 80.3 | source switch row, outer ends |
| Rfp | res_high_po_0p35 L=75 | 26 (body) | across the cell between the switch rows |
| Cfp | cap_mim_m3_1 141 by 141 | 19,881 | over the cell from the last row of the sink array down |

The compensation devices of bits 1 and 3 lie left of the switches and those of bits 4, 2 and 0 right of them, so that each row is about as long on both sides. Each bit's inverter half sits beside its compensation device, because the inverted bit times the compensation and should be short (section 5).

## 4 Wiring

Between two rows lies a channel of horizontal metal2 tracks. The gates of the row above come down to its upper tracks on metal1, and the sources and drains of the row below go up to its lower tracks, with the tap strip between the two groups. No track runs over a device, so the bit lines (src0-src4, psrc0-psrc4) leave each unit's drain straight into the channel and never cross a unit's gate. A net with tracks in more than one channel gets a vertical metal1 lane beside the rows, on the side where most of its pins lie, and lanes whose spans do not overlap share a place.

The reference lines vdac, vdacp and pdg are kept away from the switched nets, because any charge coupled into them stays for microseconds on lines filtered at 30 to 55 kHz. Each takes the first tracks of its group, beside the tap strip or a supply track (one is added where the group has none), and its lane takes the innermost place with a supply shield in the next place out. In the extraction the capacitance between these lines and any digital net (dac0-dac5, their inverses and sign_b) is at most 2.7 fF (dac4 to vdacp), where a first cut had 6 fF between dac0 and each line. The bit lines couple more, up to 10 fF (src4 to vdac), against about 570 fF of gate capacitance in Mc4, which takes back the charge of bit 4.

Via2 may not lie under a MIM (capm.8), so the bottom plate reaches vdd through via2s on the lowest vdd track, below the MIM's edge. The top plate leaves on metal4 at the left edge of the MIM and comes down by via3 and via2 beside it, at least 1.34 µm from the MIM (capm.11), onto the vdacp track nearest its middle.

The DAC carries at most 32 µA a side, always into a current source, so no resistance of its wiring changes a current. Tracks meet lanes, rings and shields through two via1 cuts, and each device pin reaches its track through one.

The ports are labelled on metal in the top cell, as listed below.

| port | layer | place |
|---|---|---|
| vdd | metal1 | left tie bar of the n well |
| vss | metal1 | top left corner of the ring |
| outp, outn, dac0-dac5, vdac | metal1 | top of each net's lane |

The inner nets (sum, psum, pdg, vdacp, sign_b, src0-src4, psrc0-psrc4, dac0_b-dac4_b) carry labels of the same names, so that the extracted netlist keeps the schematic's names.

## 5 Results

`signoff run signoff/mt_dac.toml -j 2` at commit b619077 ended SIGNOFF PASS. The configuration lists mt_dac as its only cell, extracted with capacitance only, and brings the rest of the channel in as schematic netlists with estimated wire loads. The table gives its figures.

| figure | value |
|---|---|
| DRC errors, KLayout deck and Magic full rules | 0 |
| LVS against build/lvs/mt_dac.spice | match |
| area (mt_dac.area_um2) | 31,082 µm² |
| extracted wiring capacitance (mt_dac.wiring_fF) | 3,920 fF |

Most of the wiring capacitance lies between the MIM's bottom plate (vdd) and the vss wiring below it. The row trim_range (at least 25 mV) read as follows in the same run.

| corner | -40 C | 85 C |
|---|---|---|
| tt | 30.57 mV | 29.37 mV |
| ss | 30.07 mV | 29.32 mV |
| ff | 30.83 mV | 29.49 mV |

The channel was also run with the drawn DAC, on a copy of signoff/mastertrim.toml that gives mt_dac its layout with parasitics "c", against the project's configuration with the DAC as its schematic. The commands were `signoff sim CONFIG trim_range --corner tt` and `signoff sim CONFIG trim --corner C --samples 0 --at vos_in_mv=15,-15`. The drawn column is the layout of commit b619077, and the schematic column was run at commit 842e566 (tt) and 58ac390 (ss and ff), whose circuit is the same.

| figure | schematic DAC | drawn DAC |
|---|---|---|
| trim_range range_mv, tt | 29.811 | 29.828 |
| trim_range range_mv, worst of the supply and temperature ends, tt | 28.678 | 28.692 |
| trim code, tt, +15 mV / -15 mV | 47 / 15 | 47 / 15 |
| offset after trim, tt, +15 mV / -15 mV (mV) | 3.327 / 2.705 | 3.270 / 2.766 |
| vdac_kick_mv, tt, +15 mV / -15 mV | 4.85 / 4.43 | 5.41 / 5.70 |
| trim code, ss and ff, +15 mV / -15 mV | 47 / 15 | 47 / 15 |
| offset after trim, ss, +15 mV / -15 mV (mV) | 2.707 / 3.321 | 2.696 / 3.335 |
| offset after trim, ff, +15 mV / -15 mV (mV) | 4.986 / 1.012 | 4.847 / 1.159 |
| vdac_kick_mv, ss, +15 mV / -15 mV | 3.58 / 3.20 | 4.07 / 4.41 |
| vdac_kick_mv, ff, +15 mV / -15 mV | 6.20 / 5.71 | 6.90 / 7.22 |

The range moved by less than 0.02 mV, every code is unchanged, and every residual moved by less than 0.15 mV. The kick on vdac is the spike of about 20 ns after a bit is released (see the note on the push-pull trim DAC), and it grew by 0.5 to 1.5 mV. Its cause was found on the layout of commit 195612a, before the inverters were moved beside their compensation devices, where ff at -15 mV read 7.37 mV. That run was repeated three times, each with the extracted netlist of mt_dac as its schematic and the capacitors of one group of nets taken out.

| capacitors taken out of the extracted netlist | vdac_kick_mv |
|---|---|
| none (drawn DAC) | 7.37 |
| bit lines src0-src4 and psrc0-psrc4 | 7.22 |
| inverted bits dac0_b-dac4_b and sign_b | 5.96 |
| bits dac0-dac5 | 6.59 |
| schematic DAC, for comparison | 5.71 |

The spike follows the timing between a group's switch, driven by its bit, and its compensation devices, driven by the bit and its inverse. The inverted bits of that layout carried 65 to 77 fF each against the 3.5 fF of their wire-load estimate, because each joins an inverter half in each well with its compensation device and its source switch, and the load slows the weak bit inverters. Placing each inverter half beside its compensation device and each lane on the side of its pins cut them to 47 to 61 fF (sign_b stays at 72 fF), and the spike at ff and -15 mV fell only from 7.37 to 7.22 mV. The codes and residuals show that the line has settled by the decision 0.5 µs later, so the layout was kept.
