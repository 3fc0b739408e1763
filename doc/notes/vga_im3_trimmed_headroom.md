# VGA headroom with the trim applied

With the new tail reference IM3 read -48.0 dBc at ff, 1.62 V and 85 C with no input offset. Once the im3 testbench applied 15 mV of input offset and the DAC code that cancels it, the same point read -42.5 dBc against the -45 dBc limit (row im3_supply_temperature_ends in the full `signoff run signoff/mastertrim.toml` of commit 9235af1, extracted core). The DAC sinks its correction from one load, so the trimmed outputs both sit about 47 mV below the untrimmed common mode, and at that corner the input pair kept only about 0.05 V above saturation at the trough of the two-tone swing.

The mirrors that feed the tail replica in mt_vga_bias (Mpm from the Vgs/R branch and Mpx from the beta multiplier) were scaled to 0.93 of their widths, so both shares of the tail current and the load drop fall by 7 % at every corner, about 60 mV at that point. The DAC line, which is fed from its own mirror of the Vgs/R branch, is unchanged.

The table gives the checks that followed, each a `signoff sim signoff/mastertrim.toml BENCH --corner C` run on 2026-12-20 with the extracted core.

| figure | before | after |
|---|---|---|
| IM3 at ff, 1.62 V, 85 C, trimmed | -42.5 dBc | -47.5 dBc |
| IM3 at ss, 1.62 V, -40 C, trimmed | -50.0 dBc | -48.7 dBc |
| noise at ss, 85 C | 7.58 nV/√Hz | 7.68 nV/√Hz |
| gain error at tt | 0.09 dB | 0.21 dB |
| supply current at tt, trimmed and at full DAC magnitude | 560 and 591 µA | 530 and 563 µA |
| DAC range at ff, 1.62 V, 85 C | | 29.5 mV |
