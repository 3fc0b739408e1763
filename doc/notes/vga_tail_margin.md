# VGA tail margin

The loops bench now prints the smaller Vds - Vdsat of the split tails Mtp and Mtn as vga_tail_margin_v, and the own row vga_tail_margin holds it to 0.1 V at both supply ends and both temperature ends of every corner. With the tail bias of commit 62b07b7 the row fails at 85 C at every corner and already at tt, 27 C, because the tail current follows the constant-gm reference and its drop across the tail degeneration grows with temperature. The channel was trimmed against 15 mV of input offset in these runs (`signoff sim signoff/mastertrim.toml loops --corner C --samples 0`, schematic).

The table below gives the margin at each crossing.

| corner | nominal (V) | -40 C, 1.62 V | -40 C, 1.98 V | 85 C, 1.62 V | 85 C, 1.98 V |
|---|---|---|---|---|---|
| tt | 0.090 | 0.126 | 0.117 | 0.065 | 0.054 |
| ss | 0.121 | 0.121 | 0.113 | 0.070 | 0.060 |
| ff | 0.035 | 0.125 | 0.114 | 0.048 | 0.035 |

The fix belongs to the VGA tail bias of review R11, which derives the tail current so that I·RL stays in a band. The row stays in the sign-off as it is, so the rework is judged against it.

With the new tail reference of review R11 the row holds at every point. The smallest margin is 0.134 V at ss, 1.98 V and -40 C in the CI run of commit 0d710ef.
