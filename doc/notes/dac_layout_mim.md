# DAC layout: the 40 pF MIM

The kit's generator for cap_mim_m3_1 limits each side to 30 µm and draws a 30 by 30 µm device when asked for 141 by 141 µm, with only a warning in the Magic log. Cfp is therefore painted directly by layout/mt_dac.tcl as one mimcap rectangle of 141 by 141 µm over a metal3 plate, which Magic extracts as one sky130_fd_pr__cap_mim_m3_1 of W=141 L=141, matching the schematic. Two rules of the MIM shape the connections. No via2 may touch the MIM (capm.8), so the bottom plate's vias stand on a vdd track just below the MIM's edge, where the plate extends over them. No unrelated metal3 may come within 1.34 µm of the MIM (capm.11), so the top plate leaves on metal4 and comes down to metal3 and metal2 1.6 µm beyond the MIM's left edge.

The script also places every device at a parking place of its own before the row is known, because Magic refuses to place a second copy of a generated cell exactly on top of the first ("Can't place a cell on an exact copy of itself"), and the following move then fails on a cell use that was never made.
