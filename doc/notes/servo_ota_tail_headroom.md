# Servo OTA tail headroom at low input common mode

The first cut mirrored Mtail from vbn (nfet_01v8 W=8 L=2). Its Vdsat read 0.185 V at tt, and the nfet_01v8_lvt pair needed 0.58 V of Vgs at 10 µA, so the tail dropped out of saturation well above 0.5 V of input common mode. The tail is now re-referenced locally (M9 from vbp into the M10 diode, Mtail at twice its width), which brings Vdsat to 0.06 to 0.09 V. The pair runs at 5 µA a side with W=64 L=0.5, so it sits deep in weak inversion.

That is still not enough at exactly 0.5 V. A diode-connected nfet_01v8_lvt of W=40 L=0.5 at 10 µA needs 0.49 V of Vgs at tt, 0.47 V at ss 85 C and 0.56 V at ss -40 C (characterization deck with the source at 0.1 V). At 0.5 V the tail has almost no drain voltage left. The op deck of the servo bench gives these tail margins (Vds - Vdsat):

| corner | at 0.5 V input CM | at the VGA output CM of that corner |
|---|---|---|
| tt 27 C | +0.000 V | +0.456 V (1.04 V) |
| tt -40 C | -0.026 V | +0.561 V (1.2 V) |
| tt 85 C | +0.027 V | +0.321 V (0.85 V) |
| ss -40 C | -0.039 V | +0.381 V (1.02 V) |
| ss 85 C | +0.005 V | +0.086 V (0.6 V) |
| ff -40 C | -0.009 V | +0.761 V (1.4 V) |
| ff 85 C | +0.049 V | +0.500 V (1.03 V) |

The tail is saturated at the common mode that the VGA actually delivers at every corner. At 0.5 V the differential loop still keeps 84 to 100 degrees, but the CMFB loop drops to between 2 and 51 degrees (loops deck, tt, ss and ff), because the starved pair no longer sets the first-stage common mode. A positive margin at 0.5 V and -40 C is out of reach for a source-coupled nfet_01v8_lvt pair. Raising it needs a lower-threshold input or a body bias. The plain tail was kept.
