Mastertrim trim testbench: SAR trim of a static input offset, mt_ctrl in d_cosim
* ----------------------------------------------------------------------------
* trim.sp                SAR trim with mt_ctrl in d_cosim
* ----------------------------------------------------------------------------

* One transient and no other analysis, because a second analysis leaves the
* d_cosim outputs at 0 V. rst_n is held low for 50 us so the filtered bias
* lines settle, then mt_ctrl trims all five gain codes and applies the one
* of the gain pins (16 dB). servo_hold keeps the integrator in reset.
.param vcm_in       = 0.9
.param source_noise = 1

vsp srcp 0 {vcm_in + vos_in_mv * 1m / 2}
vsn srcn 0 {vcm_in - vos_in_mv * 1m / 2}

.include "$ROOT/benches/channel_fixture.spice"

* d_cosim outputs sit at 0 V at the operating point, and so do the buffers
.nodeset v(xchan.xcore.gsel0)=0 v(xchan.xcore.gsel1)=0 v(xchan.xcore.gsel2)=0
.nodeset v(xchan.xcore.gsel3)=0 v(xchan.xcore.dac0)=0 v(xchan.xcore.dac1)=0
.nodeset v(xchan.xcore.dac2)=0 v(xchan.xcore.dac3)=0 v(xchan.xcore.dac4)=0
.nodeset v(xchan.xcore.dac5)=0 v(xchan.xcore.int_rst)=0 v(xchan.xcore.strobe)=0

.include "$ROOT/benches/channel_closed.spice"

* ----------------------------------------------------------------------------
* Logic pins
* ----------------------------------------------------------------------------

* 1 MHz clock through 1 kOhm with 2 ns edges. The bridge has one threshold,
* because an edge through an unknown band is two edges to the logic.
vclk  clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk  clk_src clk 1k
crclk clk 0 20f
vrstn rst_n 0 pwl(0 0 50u 0 50.002u {vdd})
vgain gain_pin 0 {vdd}
vlow  low_pin 0 0
vhold servo_hold 0 {vdd}

aadc [cmp servo_hold gain_pin low_pin low_pin rst_n clk]
+    [d_cmp d_hold d_gain2 d_gain1 d_gain0 d_rst_n d_clk] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1n fall_delay=1n)

actrl [d_cmp d_hold d_gain2 d_gain1 d_gain0 d_rst_n d_clk]
+     [d_done d_strobe d_rst d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_g3 d_g2 d_g1 d_g0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mt_ctrl_cosim.vvp"]

adac [d_done d_strobe d_rst d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0 d_g3 d_g2 d_g1 d_g0]
+    [trim_done strobe_in rst_in dac_in5 dac_in4 dac_in3 dac_in2 dac_in1 dac_in0
+     gsel_in3 gsel_in2 gsel_in1 gsel_in0] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

.control
set num_threads=1
save vdd outp outn trim_done xchan.xcore.vbn xchan.xcore.vdac strobe_in xchan.xcore.dac0 xchan.xcore.dac1 xchan.xcore.dac2 xchan.xcore.dac3 xchan.xcore.dac4 xchan.xcore.dac5 xchan.xcore.gsel0 xchan.xcore.gsel3
tran 5n 90u 0 20n

let vhi = v(vdd)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata trim_wave.txt vout v(strobe_in) v(trim_done)
meas tran done_at when v(trim_done)=0.9 rise=1
meas tran before avg vout from=45u to=49.5u
meas tran after avg vout from=85u to=90u
meas tran vbn_rest avg v(xchan.xcore.vbn) from=45u to=49.5u
meas tran vbn_high max v(xchan.xcore.vbn) from=50u to=84u
meas tran vbn_low min v(xchan.xcore.vbn) from=50u to=84u
meas tran vdac_rest avg v(xchan.xcore.vdac) from=45u to=49.5u
meas tran vdac_high max v(xchan.xcore.vdac) from=50u to=84u
meas tran vdac_low min v(xchan.xcore.vdac) from=50u to=84u
meas tran g0 find v(xchan.xcore.gsel0) at=88u
meas tran g3 find v(xchan.xcore.gsel3) at=88u
if g0 lt 0.5 * vhi[0] or g3 lt 0.5 * vhi[0]
  echo "error: the gain code at the end is not 16 dB"
  quit 1
end
if done_at gt 84u
  echo "error: trim_done rose too late"
  quit 1
end

* DAC pins back to the offset-binary code
meas tran b5 find v(xchan.xcore.dac5) at=88u
let mag = 0
foreach k 0 1 2 3 4
  meas tran level find v(xchan.xcore.dac$k) at=88u
  let mag = mag + (level gt 0.9) * 2^$k
end
let code = (b5 gt 0.9) * (32 + mag) + (b5 lt 0.9) * (31 - mag)
let offset_before_mv = before * 1e3
let offset_after_mv = abs(after) * 1e3
echo "trim done at $&done_at s"
echo "code = $&code"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"

* largest excursion of vbn and of the DAC line during the search
let vbn_kick_mv = 1e3 * abs(vbn_high - vbn_rest)
if abs(vbn_low - vbn_rest) gt abs(vbn_high - vbn_rest)
  let vbn_kick_mv = 1e3 * abs(vbn_low - vbn_rest)
end
echo "vbn_kick_mv = $&vbn_kick_mv"
let vdac_kick_mv = 1e3 * abs(vdac_high - vdac_rest)
if abs(vdac_low - vdac_rest) gt abs(vdac_high - vdac_rest)
  let vdac_kick_mv = 1e3 * abs(vdac_low - vdac_rest)
end
echo "vdac_kick_mv = $&vdac_kick_mv"
.endc

.end
