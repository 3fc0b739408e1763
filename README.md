# Mastertrim

Mastertrim is one differential baseband channel, I or Q, of a direct-conversion UMTS receiver on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). A source-degenerated VGA amplifies the mixer output by 0 to 16 dB in 4 dB steps set by static gain pins. A DC-offset servo loop senses the VGA's output offset with an active-RC integrator and returns it through a small injection pair at the VGA input, which sets a high-pass corner near 3 kHz at 16 dB. At power-up a 6-bit current-steering trim DAC, searched by a SAR controller in SystemVerilog through a StrongARM comparator, cancels the static offset before the servo is released. The figure of merit is the input-referred noise, 8 nV/√Hz or less at 1 MHz.

## 1 Block diagram

The signal path and the loops are shown below.

```
 inp/inn ──► mt_vga ─────────────┬──────────────────► outp/outn
   (0.9 V CM)  │ ▲ ▲             │
               │ │ └── mt_dac ◄──┼──── trim code (mt_ctrl)
               │ │               ├──► mt_comp ──► decision (mt_ctrl)
     CM sense  │ └── inj ◄── mt_servo (mt_ota + mt_cmfb + mt_integ) ◄──┘
               └──────────────► CMFB reference
 mt_bias feeds every block.  mt_ctrl runs the trim and holds the integrator in reset.
```

The leaf cells are xschem schematics in cells/, the levels above are SPICE in spice/, and the controller is rtl/mt_ctrl.sv.

| cell | contents |
|---|---|
| mt_bias | beta multiplier with start-up, 10 µA reference, filtered bias lines |
| mt_vga | drawn core: nfet_01v8_lvt input pair of 16 units a side, injection pair of 1 unit a side, split tails with their source resistors, switched degeneration, res_high_po loads |
| mt_vga_bias | tail reference (Vgs over res_high_po plus a share of the beta multiplier), DAC reference line, input CM sense |
| mt_dac | 6-bit sign-magnitude current-steering DAC into the VGA loads, on its own filtered reference line |
| mt_ota | two-stage fully differential OTA with an nfet_01v8_lvt input |
| mt_cmfb | continuous-time CMFB of mt_ota |
| mt_integ | 1 MΩ res_high_po inputs, 21 pF cap_mim_m3_1 integrators, reset switches, filter to the injection gates |
| mt_comp | StrongARM latch with an SR output latch |
| mt_servo | mt_ota, mt_cmfb and mt_integ |
| mt_channel_core | every analog block and the control buffers, with each loop brought out as a port pair |
| mt_channel | mt_channel_core with its loops closed |
| mt_ctrl | gain decode, SAR trim of all five gain codes, stored codes, integrator reset and comparator strobe |

## 2 Results

The table gives each figure of the specification with its worst value over the corners and the source it comes from. Every figure here is from the schematic with estimated wire loads, in the full `signoff run signoff/mastertrim.toml` of commit 6d704a3 on 2026-12-19 (SIGNOFF OPEN, 5 min 18 s on 8 cores). The layout of mt_vga is not drawn yet, so no figure is extracted.

| figure | limit | worst | where | status |
|---|---|---|---|---|
| input-referred noise at 1 MHz, 16 dB | ≤ 8 nV/√Hz | 7.19 nV/√Hz | ss, 85 C | met |
| the same at typical (stretch) | ≤ 6 nV/√Hz | 6.05 nV/√Hz | tt | missed |
| upper -3 dB frequency, 16 dB | ≥ 3 MHz | 13.9 MHz | ss, 85 C | met |
| high-pass corner, 16 dB | 1.5 to 6 kHz | 2.39 to 4.15 kHz | ss 85 C, ff -40 C | met |
| IM3, two tones of 400 mVppd at the output | ≤ -45 dBc | -47.6 dBc | ss, -40 C | met |
| IM3 at -40 and 85 C at each corner (own row) | ≤ -45 dBc | -47.6 dBc | ss, -40 C | met |
| IM3 (stretch) | ≤ -55 dBc | -47.6 dBc | ss, -40 C | missed |
| level of each tone in the IM3 run | 0.392 to 0.408 Vppd | 0.3999 Vppd | ss | met |
| output offset after trim, servo held, ±15 mV, 10 mismatch samples | ≤ 40 mV | 12.6 mV | tt, +15 mV | met |
| supply current, trimmed against 15 mV | ≤ 600 µA | 558.6 µA | tt | met |
| DAC range at the input, 16 dB | ≥ 25 mV | 30.6 mV | ss | met |
| comparator offset sigma, 30 mismatch samples | ≤ 5 mV | 2.53 mV | ff | met |
| gain error of the five codes at typical | ≤ 0.5 dB | 0.06 dB | tt | met |
| gain error of the five codes | ≤ 1.5 dB | 0.91 dB | ff | met |
| OTA phase margin | ≥ 60° | 92.9° | ss | met |
| CMFB phase margin | ≥ 45° | 64.5° | ff | met |
| servo loop phase margin, 16 dB | ≥ 60° | 80.9° | ff | met |
| bias reference current after start-up | ≥ 5 µA | 6.60 µA | ss | met |
| model f_hp against the transistors | ≤ 10 % | | | model not built |
| logic bench, reset test, routing and slack of mt_ctrl | | | | not built |

At typical the gain codes read 0.01, 3.94, 8.01, 12.01 and 16.00 dB at 1 MHz. The injection gates' common mode lies within 1.5 mV of the input's at every corner, and the OTA tail keeps at least 0.41 V above its saturation voltage. The start-up device carries less than 3 pA once the bias runs.

## 3 Use

The project needs the tested sign-off command `signoff`, ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with NumPy and pytest, and the sky130A kit under PDK_ROOT. Only the last line SIGNOFF PASS of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The make targets are listed below.

| command | action |
|---|---|
| `make` | builds the netlists, the layout of mt_vga and the Icarus image from source, then runs the whole channel at typical and prints the gain of each code and the three phase margins |
| `make test` | the test command of CI: pytest, then `signoff run` on each configuration in signoff/ |
| `make layout` | draws mt_vga with layout/mt_vga.tcl in Magic into build/layout/mt_vga.gds |
| `make layout-png` | remakes doc/mt_vga_layout.png from that GDS with layout/plot_layout.py |
| `make crossings` | runs each block's shortest testbench at the supply, temperature and passive crossings, outside CI, into build/crossings/table.md |

`.ci/run` installs the packages it uses and calls `make test`.

## 4 Verification

Every testbench is a plain ngspice deck in benches/ and runs the whole channel at 16 dB unless noted. Each input is driven through 500 Ω and 2 pF, and each output is loaded with 2 pF. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The testbenches are listed below.

| testbench | analysis | figures |
|---|---|---|
| tone | 1 MHz tone at each gain code, servo running, trimmed against 15 mV of input offset, then the DAC at full magnitude | gain_g0_db to gain_g4_db, gain_error_db, idd_ua, idd_full_scale_ua |
| ac | .ac from 10 Hz to 100 MHz, both corners 3 dB below the gain at 1 MHz, also 10 mismatch samples a corner | hp_khz, bw_mhz, peaking_db, out_cm_v, inj_cm_error_mv |
| noise | .noise at 1 MHz, source resistors noiseless, trimmed against 15 mV | vn_1mhz_nv, contributors by block and device |
| im3 | two tones at 1.0 and 1.2 MHz leveled to 400 mVppd each, trimmed against 15 mV, fitted in Python | im3_dbc, tone_vppd |
| trim | whole channel with mt_ctrl in d_cosim, ±15 mV of input offset, mismatch | offset_before_mv, offset_after_mv, code, vbn_kick_mv, vdac_kick_mv |
| trim_range | DAC at full magnitude of each sign | range_mv |
| comparator | mt_comp trip point against the VGA's output impedance at the VGA's output common mode, mismatch | offset_mv, channel_cm_v |
| loops | double injection at the port pairs of mt_channel_core, trimmed against 15 mV | ota_pm_deg, cmfb_pm_deg, servo_pm_deg, ota_tail_margin_v, vga_tail_margin_v |
| startup | mt_bias and the tail reference from two dead states with the supply up and on a 1 ms ramp | iref_ua, startup_off_ua, vga_ref_ua |
| vga (signoff/mt_vga.toml) | the drawn core alone at 16 dB with its bias and the next stage as load, .noise at 1 MHz | vn_1mhz_nv |

d_cosim outputs sit at 0 V at every operating point, so every testbench but trim drives the control nets from static sources at the buffer inputs and reads each buffered net back. The tone, ac, noise, im3 and loops testbenches find the DAC code by a successive-approximation search on operating points with the integrator in reset.

The CPU time of one trim run at ss, measured before the rest of CI was written, is 27 s (`signoff sim signoff/mastertrim.toml trim --corner ss --samples 0 --at vos_in_mv=15`). The whole run named in section 2 took 5 min 18 s of wall time and 39 CPU minutes on 8 cores, with its planted fault.

The planted fault tests/faults/startup_open.patch moves the start-up device's source to the wrong rail and must turn the startup row. The measurements in mastertrim/ have pytest tests in tests/, with synthetic signals of known answer and garbled inputs.

## 5 Open items

Every row that is not met and every part that is not built yet is listed in signoff/pending, which CI prints. These are the Verilog-A model and its comparison with the transistors, the logic's self-checking testbench, reset test and OpenROAD flow, the drawn and extracted mt_vga, and the faults that come with those parts.
