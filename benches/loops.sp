Mastertrim loops testbench: OTA, CMFB and servo loop gains by double injection
* ----------------------------------------------------------------------------
* loops.sp               loop gains by double injection
* ----------------------------------------------------------------------------

* Each loop is opened at its port pair of mt_channel_core by a 0 V source
* (voltage injection) and a current source (current injection) on the load
* side. Two ac runs give the voltage and current loop gains Tv and Ti, and
* T = (Tv*Ti - 1)/(Tv + Ti + 2). The differential loops are driven in
* differential mode. The servo is running and the gain code is 16 dB.
* The phase at unity gain is wrapped into (-360, 0] before the margin is
* taken, because the unwrapped phase can step by a turn near a doublet.
* The channel is trimmed against 15 mV of static input offset, so the DAC
* current lowers one output as it does in use.
.param vcm_in       = 0.9
.param vos          = 15m
.param source_noise = 1

vsp srcp 0 {vcm_in + vos/2}
vsn srcn 0 {vcm_in - vos/2}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/static_control.spice"

* the same instance path as mt_channel's, xchan.xcore
.subckt open_channel vdd vss inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp
+ ota_op ota_on int_op int_on cmc_drv cmc_in servo_p servo_n inj_p inj_n
xcore vdd vss inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp
+ ota_op ota_on int_op int_on cmc_drv cmc_in servo_p servo_n inj_p inj_n
+ mt_channel_core
.ends open_channel

xchan vdd 0 inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp
+ ota_op ota_on int_op int_on cmc_drv cmc_in servo_p servo_n inj_p inj_n
+ open_channel

* probes, driver side to load side
vota_p int_op  ota_op  dc 0 ac 0
vota_n int_on  ota_on  dc 0 ac 0
iota_p 0       int_op  dc 0 ac 0
iota_n 0       int_on  dc 0 ac 0
vcmfb  cmc_in  cmc_drv dc 0 ac 0
icmfb  0       cmc_in  dc 0 ac 0
vsrv_p inj_p   servo_p dc 0 ac 0
vsrv_n inj_n   servo_n dc 0 ac 0
isrv_p 0       inj_p   dc 0 ac 0
isrv_n 0       inj_n   dc 0 ac 0

.nodeset v(ota_op)={vcm_in} v(ota_on)={vcm_in} v(int_op)={vcm_in} v(int_on)={vcm_in}

.include "$ROOT/benches/dac_search.spice"

.control
set num_threads=1
alter vrst dc = 0
op
if v(xchan.xcore.int_rst) gt 0.1 * $vhi
  echo "error: integrator reset does not read back low"
  quit 1
end
let tail_vds = @m.xchan.xcore.xservo.xota.xmtail.msky130_fd_pr__nfet_01v8[vds]
let ota_tail_margin_v = tail_vds - @m.xchan.xcore.xservo.xota.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
echo "ota_tail_margin_v = $&ota_tail_margin_v"

* split VGA tails, the smaller margin of the two
* The drawn core is extracted and its devices renumbered, so each tail's Vds
* is read from its nets and Vdsat from the replica finger Mr of mt_vga_bias,
* which runs at the tails' current density over the same degeneration.
let tail_vdsat = @m.xchan.xcore.xvbias.xmr.msky130_fd_pr__nfet_01v8[vdsat]
let margin_p = v(xchan.xcore.xvga.sp) - v(xchan.xcore.xvga.tp) - tail_vdsat
let margin_n = v(xchan.xcore.xvga.sn) - v(xchan.xcore.xvga.tn) - tail_vdsat
let vga_tail_margin_v = margin_p
if margin_n lt margin_p
  let vga_tail_margin_v = margin_n
end
echo "vga_tail_margin_v = $&vga_tail_margin_v"

* ----------------------------------------------------------------------------
* OTA differential loop
* ----------------------------------------------------------------------------

alter @vota_p[acmag] = 0.5
alter @vota_n[acmag] = 0.5
alter @vota_n[acphase] = 180
ac dec 20 1 1g
let tv = -(v(ota_op) - v(ota_on)) / (v(int_op) - v(int_on))
set voltage_run = $curplot
alter @vota_p[acmag] = 0
alter @vota_n[acmag] = 0
alter @iota_p[acmag] = 1
alter @iota_n[acmag] = 1
alter @iota_n[acphase] = 180
ac dec 20 1 1g
alter @iota_p[acmag] = 0
alter @iota_n[acmag] = 0
let returned = -(vota_p#branch - vota_n#branch)
let ti = -returned / (2 + returned)
let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let t_mag = mag(t)
let t_phase = cph(t) * 180 / pi
meas ac unity_hz when t_mag=1 fall=last
meas ac phase find t_phase at=unity_hz
if cos(t_phase[0] * pi / 180) le 0
  echo "error: the ota loop is not negative feedback at low frequency"
  quit 1
end
let ota_pm_deg = 180 + phase - 360 * ceil(phase / 360)
echo "ota_unity_hz: $&unity_hz"
echo "ota_pm_deg = $&ota_pm_deg"

* ----------------------------------------------------------------------------
* CMFB loop
* ----------------------------------------------------------------------------

alter @vcmfb[acmag] = 1
ac dec 20 1 1g
let tv = -v(cmc_drv) / v(cmc_in)
set voltage_run = $curplot
alter @vcmfb[acmag] = 0
alter @icmfb[acmag] = 1
ac dec 20 1 1g
alter @icmfb[acmag] = 0
let returned = -vcmfb#branch
let ti = -returned / (1 + returned)
let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let t_mag = mag(t)
let t_phase = cph(t) * 180 / pi
meas ac unity_hz when t_mag=1 fall=last
meas ac phase find t_phase at=unity_hz
if cos(t_phase[0] * pi / 180) le 0
  echo "error: the cmfb loop is not negative feedback at low frequency"
  quit 1
end
let cmfb_pm_deg = 180 + phase - 360 * ceil(phase / 360)
echo "cmfb_unity_hz: $&unity_hz"
echo "cmfb_pm_deg = $&cmfb_pm_deg"

* ----------------------------------------------------------------------------
* Servo loop
* ----------------------------------------------------------------------------

alter @vsrv_p[acmag] = 0.5
alter @vsrv_n[acmag] = 0.5
alter @vsrv_n[acphase] = 180
ac dec 20 1 1g
let tv = -(v(servo_p) - v(servo_n)) / (v(inj_p) - v(inj_n))
set voltage_run = $curplot
alter @vsrv_p[acmag] = 0
alter @vsrv_n[acmag] = 0
alter @isrv_p[acmag] = 1
alter @isrv_n[acmag] = 1
alter @isrv_n[acphase] = 180
ac dec 20 1 1g
let returned = -(vsrv_p#branch - vsrv_n#branch)
let ti = -returned / (2 + returned)
let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
let t_mag = mag(t)
let t_phase = cph(t) * 180 / pi
meas ac unity_hz when t_mag=1 fall=last
meas ac phase find t_phase at=unity_hz
if cos(t_phase[0] * pi / 180) le 0
  echo "error: the servo loop is not negative feedback at low frequency"
  quit 1
end
let servo_pm_deg = 180 + phase - 360 * ceil(phase / 360)
echo "servo_unity_hz: $&unity_hz"
echo "servo_pm_deg = $&servo_pm_deg"
.endc

.end
