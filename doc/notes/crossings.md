# Crossed corners

The locked corners pair slow devices with low supply, cold and high passives, and fast devices with high supply, heat and low passives. The specification's ranges also allow the crossings below, which `make crossings` runs outside CI. Each block's shortest bench runs once at each crossing through `signoff sim` on crossings/mastertrim_crossings.toml, which includes the project's configuration and adds the two tt corners with res and cap set apart. The table of each run, with its command, every figure line, every row line and the operating-point fallbacks that ngspice logged, is written to build/crossings/table.md.

## 1 Crossings and benches

The crossings are listed below with the arguments that select them.

| crossing | arguments |
|---|---|
| ss, 1.62 V, 85 C | `--corner ss --at temp=85` |
| ff, 1.98 V, -40 C | `--corner ff --at temp=-40` |
| ff, 1.62 V, 85 C | `--corner ff --at vdd=1.62` |
| ss, 1.98 V, -40 C | `--corner ss --at vdd=1.98` |
| tt, res high, cap low | `--corner tt_rh_cl` |
| tt, res low, cap high | `--corner tt_rl_ch` |

Each block is covered by the bench below. The comparator runs its 30 mismatch samples.

| block | bench | figures read |
|---|---|---|
| mt_bias | startup | iref_ua |
| mt_vga with the channel | ac | hp_khz, bw_mhz |
| mt_vga headroom | im3 | im3_dbc |
| mt_dac | trim_range | range_mv |
| mt_ota, mt_cmfb and the servo | loops | ota_pm_deg, cmfb_pm_deg, servo_pm_deg |
| mt_comp | comparator | sigma of offset_mv |

## 2 Results

The first table is the channel of commit 62b07b7, before the VGA tail reference and the DAC line of review findings R11 and R13 (`make crossings` in a copy of that commit, 2026-12-20).

@BEFORE@

The second table is the channel with the new tail reference, the DAC on its own line and the operating-point starting points (`make crossings`, 2026-12-20, the commit that adds this note).

@AFTER@

## 3 Failures

@FAILURES@
