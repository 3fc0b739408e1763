# VGA headroom at ss, 85 C

The first cut used input units of W=12 L=1 (gm/Id near 17 at tt) with 3.8 kOhm loads, as in the plan. At ss, 1.62 V and 85 C the load drop reached 1.02 V, so the outputs sat at 0.60 V with the sources at 0.30 V (ac deck, ss 85 C). At two tones of 400 mVppd each the input devices entered triode on the negative peaks and IM3 read -30 dBc (im3 deck, ss 85 C).

The units were made wider and shorter to raise gm/Id, which lowers the load resistance needed for the same gm·RL and with it the load drop. With W=24 L=0.5 and 2.9 kOhm the outputs sat at 0.85 V and IM3 read -50 dBc at ss 85 C. The final W=16 L=0.8 with 3.3 kOhm (chosen for cold IM3, see the note on VGA IM3 at -40 C) keeps the outputs at 0.82 V and 0.40 V of Vds above Vdsat on the input units at rest (ac deck, ss 85 C, with mt_bias).

The load was later raised to 3.57 kOhm with degenerated tails. At ss 85 C the input units keep 0.15 V of Vds above Vdsat at the negative peak of the two-tone swing (see the note on VGA tail degeneration).
