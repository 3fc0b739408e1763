Mastertrim power-up trim testbench: supply ramp from zero, then the SAR trim with mt_ctrl in d_cosim
* ----------------------------------------------------------------------------
* trim_power_up.sp       SAR trim from a supply ramp from zero
* ----------------------------------------------------------------------------

* Every node starts at 0 V (uic) and vdd ramps up in ramp, 10 us unless the
* record sets it. rst_n is released 50 us after vdd is up, the shortest time
* the pins allow, so the 16 dB search starts about 76 us after vdd is up. The
* logic levels come from the bridges at the full supply from the start, while
* the control buffers follow vdd.
.param vcm_in       = 0.9
.param source_noise = 1
.param vos_in_mv    = 15
.param ramp         = 10u
.param release      = {ramp + 50u}
.csparam supply     = {vdd}
.csparam ramp       = {ramp}
.csparam release    = {release}

vsp srcp 0 {vcm_in + vos_in_mv * 1m / 2}
vsn srcn 0 {vcm_in - vos_in_mv * 1m / 2}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/channel_closed.spice"
.include "$ROOT/benches/trim_control.spice"

.control
set num_threads=1
alter @vdd[pwl] = [ 0 0 $&ramp $&supply ]
save vdd outp outn trim_done xchan.xcore.vbn xchan.xcore.vdac xchan.xcore.vtail xchan.xcore.dac0 xchan.xcore.dac1 xchan.xcore.dac2 xchan.xcore.dac3 xchan.xcore.dac4 xchan.xcore.dac5 xchan.xcore.gsel0 xchan.xcore.gsel3
let stop = release + 40u
* The held servo amplifier's way out of a low start depends on the path the
* ramp takes, and a coarse step can hide a state that a fine one keeps, so
* the step is capped at 10 ns all through.
tran 5n $&stop 0 10n uic

let vout = v(outp) - v(outn)

* ----------------------------------------------------------------------------
* Read-back
* ----------------------------------------------------------------------------
let done_at = -1
let half_ramp = ramp / 2
let search_16db = release + 25.5u
let search_to = release + 34u
let after_from = release + 35u
let read_at = release + 38u
meas tran vdd_half find v(vdd) at=$&half_ramp
if abs(vdd_half - 0.5 * supply) gt 0.05 * supply
  echo "error: vdd does not ramp from zero"
  quit 1
end
meas tran done_at when v(trim_done)=0.9 rise=1
meas tran g0 find v(xchan.xcore.gsel0) at=$&read_at
meas tran g3 find v(xchan.xcore.gsel3) at=$&read_at
if g0 lt 0.5 * supply or g3 lt 0.5 * supply
  echo "error: the gain code at the end is not 16 dB"
  quit 1
end
if done_at lt release or done_at gt search_to
  echo "error: trim_done did not rise during the search"
  quit 1
end

* DAC pins back to the offset-binary code
meas tran b5 find v(xchan.xcore.dac5) at=$&read_at
let mag = 0
foreach k 0 1 2 3 4
  meas tran level find v(xchan.xcore.dac$k) at=$&read_at
  let mag = mag + (level gt 0.9) * 2^$k
end
let code = (b5 gt 0.9) * (32 + mag) + (b5 lt 0.9) * (31 - mag)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Each bias line at the start of the 16 dB search against its value at the
* end of the run. vdac feeds gates only, so its end value is the settled one
* whatever the code.
let rest_from = release - 4.5u
let rest_to = release - 0.5u
meas tran before avg vout from=$&rest_from to=$&rest_to
meas tran after avg vout from=$&after_from to=$&stop
meas tran vdac_search find v(xchan.xcore.vdac) at=$&search_16db
meas tran vdac_end avg v(xchan.xcore.vdac) from=$&after_from to=$&stop
meas tran vbn_search find v(xchan.xcore.vbn) at=$&search_16db
meas tran vbn_end avg v(xchan.xcore.vbn) from=$&after_from to=$&stop
meas tran vtail_search find v(xchan.xcore.vtail) at=$&search_16db
meas tran vtail_end avg v(xchan.xcore.vtail) from=$&after_from to=$&stop
let offset_before_mv = before * 1e3
let offset_after_mv = abs(after) * 1e3
let vdac_error_mv = 1e3 * (vdac_search - vdac_end)
let vbn_error_mv = 1e3 * (vbn_search - vbn_end)
let vtail_error_mv = 1e3 * (vtail_search - vtail_end)
let done_after_vdd_us = 1e6 * (done_at - ramp)

* last time before the release of rst_n that vdac lies more than 1 mV from its
* end value. After the release each bit trial kicks it for some tens of ns.
let away = time * (time lt release) * (abs(v(xchan.xcore.vdac) - vdac_end) gt 1m)
let vdac_settle_us = 1e6 * (vecmax(away) - ramp)
echo "code = $&code"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "done_after_vdd_us = $&done_after_vdd_us"
echo "vdac_error_mv = $&vdac_error_mv"
echo "vdac_settle_us = $&vdac_settle_us"
echo "vbn_error_mv = $&vbn_error_mv"
echo "vtail_error_mv = $&vtail_error_mv"
.endc

.end
