# VGA layout: failures met in the relayout

Two failures of the layout checks were met while the core was relaid for wire resistance. Each was found with `signoff extract signoff/mt_vga.toml mt_vga` or with Magic's full rules on the GDS, and each is repaired in layout/mt_vga.tcl.

## 1 Injection gates shorted

With one finger of each injection unit in each row, the match failed with the ports injp and injn shorted. The finger of Mjn in the first row and the finger of Mjp in the second row stand in the same column, and both gate stubs sat on the finger's centre. One runs down from the first row past the injp track to injn, the other up from the second row past injn to injp, so the two stubs overlapped between the tracks. The injection stubs now sit 0.27 um either side of the finger's centre (injp to the left, injn to the right), and the match passes.

## 2 Wide metal2 beside the switch

Magic's full rules reported 500 errors of met2.3b (metal2 wider than 3 um within 0.28 um of other metal2) in the gap between the two plates that join a switch to its inner resistor heads. The plates were 3.1 um wide and 0.18 um apart over the switch stripes. The switch now stands 0.8 um from the resistors instead of 1.0 um, which makes each plate 2.9 um wide, and the rules report no error.
