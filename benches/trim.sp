Mastertrim trim testbench: SAR trim of a static input offset, mt_ctrl in d_cosim
* ----------------------------------------------------------------------------
* trim.sp                SAR trim with mt_ctrl in d_cosim
* ----------------------------------------------------------------------------

* One transient and no other analysis, because a second analysis leaves the
* d_cosim outputs at 0 V. mt_ctrl trims all five gain codes after the release
* of rst_n and then applies the one of the gain pins (16 dB). servo_hold keeps
* the integrator in reset.
*
* The run starts from the channel's operating point, not from power-up, so
* rst_n rises after 10 us instead of the 50 us that the bias lines need after
* a supply ramp (benches/trim_power_up.sp). At the operating point the d_cosim
* outputs are 0 V, and at the first step they jump to the reset state (16 dB,
* zero DAC magnitude, servo cleared). 10 us after that jump the output lies
* within 4 uV of its final value at tt and ss, vdac and vbn within 1 uV, and
* the injection gates' common mode, the slowest net (about 3 us), within
* 0.04 mV.
.param vcm_in       = 0.9
.param source_noise = 1
.param release      = 10u
.csparam release    = {release}

vsp srcp 0 {vcm_in + vos_in_mv * 1m / 2}
vsn srcn 0 {vcm_in - vos_in_mv * 1m / 2}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/channel_closed.spice"
.include "$ROOT/benches/trim_control.spice"

.control
set num_threads=1
save vdd outp outn trim_done xchan.xcore.vbn xchan.xcore.vdac strobe_in xchan.xcore.dac0 xchan.xcore.dac1 xchan.xcore.dac2 xchan.xcore.dac3 xchan.xcore.dac4 xchan.xcore.dac5 xchan.xcore.gsel0 xchan.xcore.gsel3
* The clock edges, the strobes and the DAC steps set their own short steps,
* so the 50 ns cap only bounds the quiet stretches between them.
let stop = release + 40u
tran 5n $&stop 0 50n

let vhi = v(vdd)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata trim_wave.txt vout v(strobe_in) v(trim_done)
meas tran done_at when v(trim_done)=0.9 rise=1

* windows: before the release, the search, the trimmed output
let rest_from = release - 5u
let rest_to = release - 0.5u
let search_to = release + 34u
let after_from = release + 35u
let read_at = release + 38u
meas tran before avg vout from=$&rest_from to=$&rest_to
meas tran after avg vout from=$&after_from to=$&stop
meas tran vbn_rest avg v(xchan.xcore.vbn) from=$&rest_from to=$&rest_to
meas tran vbn_high max v(xchan.xcore.vbn) from=$&release to=$&search_to
meas tran vbn_low min v(xchan.xcore.vbn) from=$&release to=$&search_to
meas tran vdac_rest avg v(xchan.xcore.vdac) from=$&rest_from to=$&rest_to
meas tran vdac_high max v(xchan.xcore.vdac) from=$&release to=$&search_to
meas tran vdac_low min v(xchan.xcore.vdac) from=$&release to=$&search_to
meas tran g0 find v(xchan.xcore.gsel0) at=$&read_at
meas tran g3 find v(xchan.xcore.gsel3) at=$&read_at
if g0 lt 0.5 * vhi[0] or g3 lt 0.5 * vhi[0]
  echo "error: the gain code at the end is not 16 dB"
  quit 1
end
if done_at gt search_to
  echo "error: trim_done rose too late"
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
