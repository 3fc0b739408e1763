# DAC layout: tap distance under tall channels

The first layout of mt_dac with one tap strip in each channel between rows matched its schematic, but Magic's full rules reported 36 errors of LU.3 (P diffusion more than 15 µm from an n tap), all in the source switch row. The channel above that row holds 20 tracks and the one below it 17, and the strip sat between the two groups of tracks, so the tall compensation device Mcp4 (W=13.39) lay more than 15 µm from both strips. A second strip now sits just above any row under a channel of six tracks or more, and the same check reports no error.
