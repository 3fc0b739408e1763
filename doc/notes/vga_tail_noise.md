# VGA tail noise

The split tails mirror vbn at the reference's current density (22 times W=4 L=2), so their Vdsat is fixed near 0.185 V at tt and their gm is 2.1 mS, about 0.53 of the input gm rather than the 0.3 of the budget. A saturated device of 220 uA with gm of 1.2 mS would need about 0.37 V, more than the 0.28 to 0.35 V the source nodes offer. In the first cut (W=12 L=1 units) the tails were 46 % of the output noise at 1 MHz and nearly half of each tail's share was flicker (noise deck, tt). In the design they are 36 % at tt (7.4 nV²/Hz each, input-referred) and 34 % at ss 85 C.

The next step, not taken here, is a resistor under each tail with a local degenerated reference fed from vbn, about 0.1 V of drop and a few uA of extra current. The estimate is a factor of two to three less tail noise, which would pay for more degeneration and better IM3 at -40 C.

That step was taken afterwards: each tail now stands on about 0.1 V of res_high_po, with a filtered local reference (see the notes on VGA tail degeneration and on the VGA tail reference filter).
