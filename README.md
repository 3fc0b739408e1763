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

The leaf cells are xschem schematics in cells/, the levels above are SPICE in spice/, the controller is rtl/mt_ctrl.sv, and the Verilog-A model of the whole channel is model/mt_channel.va.

| cell | contents |
|---|---|
| mt_bias | beta multiplier with start-up, 10 µA reference, filtered bias lines |
| mt_vga | drawn core: nfet_01v8_lvt input pair of 16 units a side, injection pair of 1 unit a side, split tails of 50 fingers with their source resistors, switched degeneration, res_high_po loads |
| mt_vga_bias | tail reference (Vgs over res_high_po plus a share of the beta multiplier), DAC sink reference line (vdac), input CM sense |
| mt_dac | 6-bit sign-magnitude push-pull DAC: each unit sinks from one VGA load while a matching source feeds the other, on filtered sink and source reference lines |
| mt_ota | two-stage fully differential OTA with an nfet_01v8_lvt input |
| mt_cmfb | continuous-time CMFB of mt_ota |
| mt_integ | 1 MΩ res_high_po inputs, 21 pF cap_mim_m3_1 integrators, reset switches, 167 kΩ and 16 pF filter to the injection gates with its own clear |
| mt_comp | StrongARM latch with an SR output latch |
| mt_servo | mt_ota, mt_cmfb and mt_integ |
| mt_channel_core | every analog block and the control buffers, with each loop brought out as a port pair |
| mt_channel | mt_channel_core with its loops closed |
| mt_ctrl | reset synchroniser, gain decode, SAR trim of all five gain codes, stored codes, servo reset and comparator strobe |

## 2 Results

The datasheet (doc/datasheet.rst) gives every figure at each corner, the pins, the power-up sequence, the channel model and its parameters, and the plots; its tables come from the CI run of commit 4104f6c, with the three drawn blocks extracted. The table below gives the worst value of each row over the corners, from the CI run of commit 4104f6c on 2026-12-21. The source column says what was simulated. `extracted blocks` marks a channel testbench with the three drawn blocks, the VGA core mt_vga, the trim DAC mt_dac and the comparator mt_comp, as their extracted layouts (capacitance only) and every other block as its schematic with estimated wire loads. Each drawn block's wire resistance is held outside CI by `make rc-record` (records/rc_record.txt).

| figure | limit | worst | where | status | source |
|---|---|---|---|---|---|
| input-referred noise at 1 MHz, 16 dB, -40 and 85 C, trimmed against 15 mV | ≤ 8 nV/√Hz | 6.77 nV/√Hz | ss, 85 C | met | extracted blocks |
| the same at typical (stretch) | ≤ 6 nV/√Hz | 5.54 nV/√Hz | tt | met | extracted blocks |
| the same at 85 C with 25 mV of either sign trimmed (own row) | ≤ 8 nV/√Hz | 6.86 nV/√Hz | ss, +25 mV | met | extracted blocks |
| input-referred noise from 10 kHz to 1.92 MHz at 85 C, ±25 mV trimmed (own row) | ≤ 11.1 µVrms | 10.41 µVrms | ss, -25 mV | met | extracted blocks |
| noise of the drawn core alone with its bias and load (mt_vga configuration) | ≤ 8 nV/√Hz | 6.70 nV/√Hz | ss, 85 C | met | extracted layout |
| upper -3 dB frequency, 16 dB | ≥ 3 MHz | 17.3 MHz | ss, 85 C | met | extracted blocks |
| high-pass corner, 16 dB | 1.5 to 6 kHz | 2.19 to 4.07 kHz | ss, 85 C; ff, -40 C | met | extracted blocks |
| the same over 10 mismatch samples a corner | 1.5 to 6 kHz | 2.03 to 4.10 kHz | ss, sample 10; ff, sample 6 | met | extracted blocks |
| IM3, two tones of 400 mVppd at the output, trimmed against 15 mV | ≤ -45 dBc | -48.4 dBc | ss | met | extracted blocks |
| IM3 at 1.62 and 1.98 V and -40 and 85 C at each corner (own row) | ≤ -45 dBc | -48.4 dBc | ss, -40 C, 1.62 V | met | extracted blocks |
| IM3 at 1.62 V, 85 C, input common mode 0.95 V, ±25 mV trimmed, ss and ff (own row) | ≤ -45 dBc | -48.2 dBc | ff, +25 mV | met | extracted blocks |
| IM3 at 1.62 V, -40 C, input common mode 0.85 and 0.95 V, ±25 mV trimmed, ss (own row) | ≤ -45 dBc | -48.0 dBc | 0.95 V, +25 mV | met | extracted blocks |
| IM3 (stretch) | ≤ -55 dBc | -48.4 dBc | ss | missed | extracted blocks |
| level of each tone in the IM3 run | 0.392 to 0.408 Vppd | 0.4000 Vppd | every corner | met | extracted blocks |
| output offset after trim, servo held, ±15 mV, 10 mismatch samples a sign | ≤ 40 mV | 8.0 mV | ff, +15 mV, sample 9 | met | extracted blocks |
| the same against one DAC step plus three comparator sigmas (own row) | ≤ 16 mV | 8.0 mV | ff, +15 mV, sample 9 | met | extracted blocks |
| supply current, trimmed against 15 mV | ≤ 600 µA | 546.7 µA | tt | met | extracted blocks |
| supply current, DAC at full magnitude (own row) | ≤ 600 µA | 563.1 µA | tt | met | extracted blocks |
| model f_hp against the transistors' at the same corner | ≤ 10 % | 1.21 % | ss | met | model against extracted blocks |
| DAC range at the input, 16 dB | ≥ 25 mV | 29.3 mV | ff | met | extracted blocks |
| the same at 1.62 and 1.98 V and -40 and 85 C (own row) | ≥ 25 mV | 28.2 mV | ff, 85 C, 1.62 V | met | extracted blocks |
| DAC range of the drawn DAC alone at -40 and 85 C (mt_dac configuration) | ≥ 25 mV | 29.3 mV | ss, 85 C | met | extracted layout |
| comparator offset sigma, 30 mismatch samples | ≤ 5 mV | 2.36 mV | ff | met | extracted blocks |
| the same for the drawn comparator alone (mt_comp configuration) | ≤ 5 mV | 2.75 mV | ff | met | extracted layout |
| gain error of the five codes at typical | ≤ 0.5 dB | 0.03 dB | tt | met | extracted blocks |
| gain error of the five codes | ≤ 1.5 dB | 0.07 dB | ff | met | extracted blocks |
| OTA phase margin | ≥ 60° | 92.9° | ss | met | extracted blocks |
| CMFB phase margin | ≥ 45° | 63.9° | ss | met | extracted blocks |
| servo loop phase margin, 16 dB | ≥ 60° | 87.0° | ss | met | extracted blocks |
| VGA tails above saturation at 1.62 and 1.98 V and -40 and 85 C, trimmed against 15 mV (own row) | ≥ 0.1 V | 0.151 V | ss, -40 C, 1.98 V | met | extracted blocks |
| the same with the input at 0.85 V and ±25 mV trimmed, ss, -40 C (own row) | ≥ 0.1 V | 0.106 V | 1.98 V, -25 mV | met | extracted blocks |
| bias reference current after start-up | ≥ 5 µA | 6.60 µA | ss | met | schematic |
| held servo OTA's output common mode from vcmi, last 60 µs of 150 µs from outputs at 0.3 V and cmc at vdd (own rows, also ss at 1.98 V) | ≤ 50 mV | 1.59 mV | ff | met | extracted blocks |
| mt_ctrl testbench failures | 0 | 0 of 253 cases | | met | RTL in Icarus |
| mt_ctrl unknown outputs after reset | 0 | 0 of 9711 bits | | met | RTL in Icarus |
| mt_ctrl violations after routing | 0 | 0 | | met | stock OpenROAD flow |
| mt_ctrl slack at the slow and fast corners with a 5 % derate | ≥ 0 ns | 0.691 and 0.211 ns | | met | stock OpenROAD flow |

The three drawn blocks are DRC clean in the kit's KLayout deck and Magic's full rules and match their schematics in LVS, each in its own configuration (signoff/mt_vga.toml, signoff/mt_dac.toml, signoff/mt_comp.toml). Their sizes are given below, from the same CI run.

| block | area | wiring capacitance | layout |
|---|---|---|---|
| mt_vga | 16,127 µm² | 1,174 fF | doc/mt_vga_layout.png |
| mt_dac | 31,082 µm² | 3,920 fF | doc/mt_dac_layout.png |
| mt_comp | 2,196 µm² | 163 fF | doc/mt_comp_layout.png |

Records too long for CI are kept with the commit and command that made them in records/ and model/results/: the wire resistance of each drawn block, the trim from a supply ramp from zero and the static search's code, the channel's gain step with the servo running at tt and ss, IIP2, CMRR and PSRR, IM3 and compression of every gain code, the output common mode at the supply ends, and on the model the servo settling at three corners and a long two-tone spectrum. The trim from a supply ramp, the static search's code and the model's runs were made with the three blocks drawn and the servo's start-up branch in place. The wire resistance record covers the relaid VGA core alone, and the other records were made before the layout work. Each header names its commit.

## 3 Use

The project needs the tested sign-off command `signoff`, ngspice 45, OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts in FLOW_HOME, Python 3 with NumPy, matplotlib and pytest, and the sky130A kit under PDK_ROOT. Only the last line SIGNOFF PASS of `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

The make targets are listed below.

| command | action |
|---|---|
| `make` | builds the netlists, the layouts of the drawn blocks and the Icarus image from source, then runs the whole channel at typical and prints the gain of each code and the three phase margins |
| `make test` | the test command of CI: pytest, then `signoff run` on each configuration in signoff/, side by side, each into build/test/NAME.log, which is printed when all have ended |
| `make layout` | draws each block that has a Magic script in layout/ (mt_vga, mt_dac, mt_comp) into build/layout/NAME.gds |
| `make layout-png` | remakes doc/NAME_layout.png from each GDS with layout/plot_layout.py |
| `make rc-record` | extracts each drawn block with wire resistance (Magic's extresist) and runs the tone testbench at tt and the noise testbench at ss and 85 C against the capacitance-only netlists of sign-off, into records/rc_record.txt (tools/rc_record.py) |
| `make model` | compiles model/mt_channel.va with OpenVAF into build/mt_channel.osdi (also part of the build) |
| `make model-parameters` | runs the model testbench at tt, ss and ff and stores what it printed in model/parameters_tt.txt, _ss and _ff |
| `make settling` | servo settling on the model after release and after a gain change at tt, ss and ff, into model/results/settling.txt, settling_ss.txt and settling_ff.txt |
| `make spectrum` | long two-tone run on the model at 16 dB, into model/results/spectrum.txt and spectrum.csv |
| `make sar` | builds and runs the Icarus testbench and reset test of mt_ctrl into build/sar |
| `make flow` | runs mt_ctrl through the stock OpenROAD flow at its slow and fast corners into build/flow |
| `make gain-step` | the channel's gain step with the servo running at tt and ss, into records/gain_step_tt.txt and gain_step_ss.txt |
| `make trim-power-up` | the trim at each corner from supply ramps from zero of 1 and 10 µs, with rst_n released at its 50 µs minimum and a 10 ns step cap (benches/trim_power_up.sp), into records/trim_power_up_CORNER_RAMP.txt, RECORD_JOBS runs side by side |
| `make trim-static` | the static search's code at the same offset and corners (benches/trim_static.sp), into records/trim_static_*.txt; run and commit it apart from trim-power-up |
| `make rejection` | IIP2 from the im3 testbench with and without offset, and CMRR and PSRR at 1 MHz with mismatch (benches/rejection.sp), into records/iip2.txt and records/rejection.txt |
| `make gain-codes` | IM3 at 400 mVppd a tone and the 1 dB compression point of every gain code at each corner (benches/gain_codes.sp), into records/gain_codes.txt |
| `make headroom` | output common mode, tails' margin and IM3 at both supply and temperature ends of each corner, with the output common mode's supply slope, into records/headroom.txt |
| `make plots` | runs the curves, im3 and trim testbenches at tt and the model's settling runs, then draws doc/plots/ with tools/plots.py |
| `make crossings` | runs each block's shortest testbench at the supply, temperature and passive crossings, and im3 at the ends of the input common mode and of the trim, outside CI, into build/crossings/table.md |

`.ci/run` installs the packages it uses and calls `make test`.

## 4 Verification

Every testbench is a plain ngspice deck in benches/ and runs the whole channel at 16 dB unless noted. Each input is driven through 500 Ω and 2 pF, and each output is loaded with 2 pF. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The testbenches are listed below.

| testbench | analysis | figures |
|---|---|---|
| tone | 1 MHz tone at each gain code, servo running, trimmed against 15 mV of input offset, then the DAC at full magnitude | gain_g0_db to gain_g4_db, gain_error_db, idd_ua, idd_full_scale_ua |
| ac | .ac from 10 Hz to 100 MHz, trimmed against 15 mV, both corners 3 dB below the gain at 1 MHz, also 10 mismatch samples a corner | hp_khz, bw_mhz, peaking_db, out_cm_v, inj_cm_error_mv |
| noise | .noise from 10 kHz to 1.92 MHz on a 10 kHz grid, source resistors noiseless, trimmed against vos_in_mv (15 mV unless the row sets it) | vn_1mhz_nv, vn_10khz_nv, vn_band_uv (integrated over the sweep), contributors by block and device |
| im3 | two tones at 1.0 and 1.2 MHz leveled to 400 mVppd each at the input common mode vcm_in, trimmed against vos_in_mv (0.9 V and 15 mV unless the row sets them), fitted in Python | im3_dbc, tone_vppd, im2_dbc, iip2_dbm, compression_db, and out_cm_v and vga_tail_margin_v from its operating point |
| trim | whole channel with mt_ctrl in d_cosim from its operating point, rst_n released after 10 µs, ±15 mV of input offset, mismatch | offset_before_mv, offset_after_mv, code, vbn_kick_mv, vdac_kick_mv |
| trim_range | DAC at full magnitude of each sign | range_mv, gain_v_per_v, cm_shift_mv (largest move of the output common mode) |
| comparator | mt_comp trip point against the VGA's output impedance at the VGA's output common mode, searched from an inner bracket, each trial stopped once the comparator has decided, mismatch | offset_mv, channel_cm_v, decision_ns, idle_ua |
| loops | double injection at the port pairs of mt_channel_core, trimmed against 15 mV | ota_pm_deg, cmfb_pm_deg, servo_pm_deg, ota_tail_margin_v, vga_tail_margin_v |
| startup | mt_bias and the tail reference from two dead states with the supply up and on a 1 ms ramp | iref_ua, startup_off_ua, vga_ref_ua |
| servo_start | the integrator in reset, 15 mV at the input, the servo OTA's outputs started at 0.3 V and cmc at vdd, 150 µs with a 10 ns step cap | ota_cm_error_mv (largest distance of its output common mode from vcmi over the last 60 µs), ota_cm_mean_mv, ota_cm_settle_us |
| model (command) | block runs of mt_vga and mt_integ for the Verilog-A model's parameters, the model's .ac, and the ac testbench on the channel at the same corner | the parameters, model_hp_khz, transistor_hp_khz, hp_error_pct |
| sar_bench (command) | mt_ctrl in Icarus around a behavioural channel with seeded comparator noise, tests/ctrl/sar_bench.sv | failures, cases |
| sar_reset (command) | mt_ctrl in Icarus, every output bit checked after reset asserted from unknown states, tests/ctrl/sar_reset.sv | unknown_outputs, checked_bits |
| sar_flow (command) | mt_ctrl through the stock OpenROAD flow on sky130hd at 1 MHz, slow and fast corners, 5 % derate, flow/sar_flow.py | route_violations, slack_slow_ns, slack_fast_ns, derate_pct |
| vga (signoff/mt_vga.toml) | the drawn core alone at 16 dB with its bias and the next stage as load, .noise at 1 MHz | vn_1mhz_nv |
| trim_range (signoff/mt_dac.toml) | the trim_range testbench with the drawn DAC the only extracted block, at -40 and 85 C | range_mv |
| comparator (signoff/mt_comp.toml) | the comparator testbench with the drawn comparator the only extracted block, mismatch | offset_mv |

d_cosim outputs sit at 0 V at every operating point, so every testbench but trim drives the control nets from static sources at the buffer inputs and reads each buffered net back. The tone, ac, noise, im3 and loops testbenches find the DAC code by a successive-approximation search on operating points with the integrator in reset.

### CI time

CI is budgeted at 30 minutes of wall time and 200 CPU minutes on 8 cores. The CI run of commit 9ae6770 on a clean clone, with an empty HOME and nothing else running on the machine, took 15.8 minutes of wall time and 113.5 CPU minutes, both read from `/usr/bin/time -v` around `.ci/run`. The table gives each testbench's share, as the sum over its runs of each run's time from the start of its deck to its last output file. Each run is one single-threaded ngspice or tool process, so this is close to its CPU time, but it also counts waiting while the 8 cores were shared.

| configuration | testbench | runs | minutes |
|---|---|---|---|
| mastertrim | trim | 60 | 59.8 |
| mastertrim | im3 | 25 | 13.1 |
| mastertrim | comparator | 90 | 9.7 |
| mastertrim | ac | 36 | 7.0 |
| mastertrim | noise | 13 | 4.6 |
| mastertrim | servo_start | 4 | 3.5 |
| mastertrim | tone | 3 | 3.0 |
| mastertrim | sar_flow (command) | 1 | 2.5 |
| mastertrim | model (command) | 3 | 2.1 |
| mastertrim | trim_range | 15 | 1.7 |
| mastertrim | loops | 3 | 0.5 |
| mastertrim | startup, sar_bench, sar_reset | 5 | 0.1 |
| mt_comp | comparator | 90 | 12.0 |
| mt_dac | trim_range | 6 | 1.6 |
| mt_vga | vga | 6 | 1.0 |
| sum | | 360 | 122.2 |

The sum exceeds the run's 113.5 CPU minutes because it counts the waiting of runs while the four configurations shared the cores.

The four configurations run side by side. The channel configuration runs the comparator and trim_range testbenches with every drawn block extracted, for the channel's rows, and the block configurations run them again with their block the only extracted one, for the locked block rows. After the channel's rows, its planted faults took 57 s, most of it the model testbench at ss for the fault on the model row.

The budget holds on this machine and not on a machine half as fast. The CI run of commit afbfaa9, with the same testbenches except servo_start, took 33.5 minutes and 240.6 CPU minutes on the machine of the earlier runs, where the trim testbench's 60 runs took 132.9 minutes against 59.8 here. Before the layout work, the CI run of commit 55e38f7 took 29.4 minutes and 192 CPU minutes there, and the run of commit b6df45a, whose decks are the same as far as ngspice sees them, 32.8 and 212, because that machine's speed under full load varied by about 10 % from run to run. The comparator trials that stop once the comparator has decided then took that testbench's 90 runs from 38.2 to 21.6 minutes, and the block decks of the model testbench, with the channel fixture's nodesets, from 5.8 to 4.2 minutes (see the notes on the CI time budget, the comparator testbench's run time and the model testbench's run time). The trim row alone takes more than half of the channel configuration's time. On a machine of 2 cores CI would take about an hour.

Six channel testbenches run outside CI, through records/records.toml, which adds them to the channel configuration: gain_step, curves, trim_power_up, trim_static, rejection and gain_codes, each through its make target in section 3. gain_step (benches/gain_step.sp) settles the servo at 0 dB with 20 mV at the input and steps the pins to 16 dB as mt_ctrl does on a gain change, and curves (benches/curves.sp) writes the gain of each code against frequency and the noise density for the datasheet.

In signoff/mt_vga.toml only mt_vga is a cell. Its bias and the blocks that load it enter the vga testbench as their schematic netlists with estimated wire loads, through that configuration's [spice] include list, because listed as cells with no layout they made signoff judge the row on the schematic although mt_vga itself was extracted.

The planted fault tests/faults/startup_open.patch moves the start-up device's source to the wrong rail and must turn the startup row. The planted fault tests/faults/integ_resistor_length.patch draws the integrating resistors of mt_integ at a quarter of their length and must turn the hp_corner row. At tt it lifts hp_khz from 3.00 to 10.3 kHz at -40 C, and the model's f_hp from 2.85 to 9.90 kHz (the model testbench in a patched copy of commit 3fbd43d). The planted fault tests/faults/servo_cm_reference.patch wires the servo's common-mode reference to vtail instead of vcmi in spice/mt_channel_core.spice, which only the transistor run of the model testbench reads, and must turn the model_hp_corner row. At tt the transistors' f_hp falls from 2.94 to 0.21 kHz while the model's stays at 2.92 kHz (the CI run named in section 2 without the patch, and `signoff sim signoff/mastertrim.toml model --corner tt` in a patched clone of commit 3ff3c81 with it). The planted fault tests/faults/gain_load_previous.patch makes mt_ctrl load the stored code of the gain it leaves on a gain change and must turn the sar_bench row. The planted fault tests/faults/vga_injection_gate.patch wires the gate of the inp side's injection unit to injn in the layout script and must turn LVS of mt_vga. The measurements in mastertrim/ have pytest tests in tests/, with synthetic signals of known answer and garbled inputs.

## 5 Open items

signoff/pending is empty: every row of the four configurations is met. The IM3 stretch row is missed and printed: -48.4 dBc at ss against -55 dBc. CI holds its budget of 30 minutes and 200 CPU minutes on 8 cores on the present machine (15.8 minutes and 113.5 CPU minutes in the run of commit 9ae6770), but took 32.1 to 33.5 minutes and 220.5 to 240.6 CPU minutes with the same testbenches on the machine of the earlier runs (section 4). Of the channel run's operating points, many at -40 C still end in gmin stepping, and the four of trim_range at ff, 1.98 V, -40 C in source stepping, each of which ends in a true DC solution. At ff, 1.98 V, -40 C such an operating point of the im3 testbench leaves the comparator's SR latch between its states, where the channel draws about 90 µA more than with the latch set (see the note on operating points at -40 C).
