* ----------------------------------------------------------------------------
* trim_control.spice     mt_ctrl in d_cosim with its logic pins
* ----------------------------------------------------------------------------

* The deck sets release, the time at which rst_n rises. It falls on a falling
* clock edge, and the clock starts half a period before it. mt_ctrl holds its
* outputs asynchronously while rst_n is low, so it needs no clock edge before
* the release, and the channel then settles with long time steps.

* 1 MHz clock through 1 kOhm with 2 ns edges. The bridge has one threshold,
* because an edge through an unknown band is two edges to the logic.
vclk  clk_src 0 pulse(0 {vdd} {release - 0.5u} 2n 2n 498n 1u)
rclk  clk_src clk 1k
crclk clk 0 20f
vrstn rst_n 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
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

* d_cosim outputs sit at 0 V at the operating point, and so do the buffers
.nodeset v(xchan.xcore.gsel0)=0 v(xchan.xcore.gsel1)=0 v(xchan.xcore.gsel2)=0
.nodeset v(xchan.xcore.gsel3)=0 v(xchan.xcore.dac0)=0 v(xchan.xcore.dac1)=0
.nodeset v(xchan.xcore.dac2)=0 v(xchan.xcore.dac3)=0 v(xchan.xcore.dac4)=0
.nodeset v(xchan.xcore.dac5)=0 v(xchan.xcore.int_rst)=0 v(xchan.xcore.strobe)=0
