Mastertrim gain step testbench: output offset after a gain change, servo running
* ----------------------------------------------------------------------------
* gain_step.sp           output offset after a gain change, servo running
* ----------------------------------------------------------------------------

* 20 mV of static input offset, so that the servo holds nearly a whole DAC
* step at 0 dB. Both gain codes get their DAC code from the static search, the
* servo settles at 0 dB in the operating point, and then the pins step to
* 16 dB as mt_ctrl drives them on a gain change: gain code and stored DAC
* code on one clock edge, int_rst high for two clock periods.
.param vcm_in       = 0.9
.param vos          = 20m
.param source_noise = 1

vsp srcp 0 {vcm_in + vos/2}
vsn srcn 0 {vcm_in - vos/2}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.control
set num_threads=1
set gains = ( 4 0 )
.endc

.include "$ROOT/benches/dac_search.spice"

.control
* ----------------------------------------------------------------------------
* Servo settled at 0 dB
* ----------------------------------------------------------------------------
alter vrst dc = 0
op
let before_mv = 1e3 * (v(outp) - v(outn))
let inj_before_mv = 1e3 * (v(xchan.inj_p) - v(xchan.inj_n))
echo "dc code at 0 dB = $codes[2], at 16 dB = $codes[1]"
echo "offset_0db_mv = $&before_mv"
echo "injection_0db_mv = $&inj_before_mv"

* ----------------------------------------------------------------------------
* Step to 16 dB
* ----------------------------------------------------------------------------
let t0 = 5u
let t1 = t0 + 2n
let tc = t0 + 2u
let tc1 = tc + 2n
let sign0 = $codes[2] ge 32
let mag0 = sign0 * ($codes[2] - 32) + (1 - sign0) * (31 - $codes[2])
let sign4 = $codes[1] ge 32
let mag4 = sign4 * ($codes[1] - 32) + (1 - sign4) * (31 - $codes[1])

foreach k 0 1 2 3
  alter @vg{$k}[pwl] = [ 0 0 $&t0 0 $&t1 $vhi ]
end
foreach k 0 1 2 3 4
  let from = (floor(mag0 / 2^$k) - 2 * floor(mag0 / 2^($k + 1))) * $vhi
  let to = (floor(mag4 / 2^$k) - 2 * floor(mag4 / 2^($k + 1))) * $vhi
  alter @vd{$k}[pwl] = [ 0 $&from $&t0 $&from $&t1 $&to ]
end
let from = sign0 * $vhi
let to = sign4 * $vhi
alter @vd5[pwl] = [ 0 $&from $&t0 $&from $&t1 $&to ]
alter @vrst[pwl] = [ 0 0 $&t0 0 $&t1 $vhi $&tc $vhi $&tc1 0 ]

save outp outn xchan.inj_p xchan.inj_n xchan.xcore.int_rst xchan.xcore.gsel3 xchan.xcore.dac5
tran 5n 125u 0 20n

* read back: servo running before, cleared during, 16 dB after
meas tran rst_before find v(xchan.xcore.int_rst) at=4u
meas tran rst_during find v(xchan.xcore.int_rst) at=6u
meas tran rst_after find v(xchan.xcore.int_rst) at=10u
meas tran g3_before find v(xchan.xcore.gsel3) at=4u
meas tran g3_after find v(xchan.xcore.gsel3) at=10u
let wrong = (rst_before gt 0.1 * $vhi) + (rst_during lt 0.9 * $vhi) + (rst_after gt 0.1 * $vhi)
let wrong = wrong + (g3_before gt 0.1 * $vhi) + (g3_after lt 0.9 * $vhi)
if wrong gt 0
  echo "error: control nets do not read back as the gain step"
  quit 1
end

* offset after the step
let vout = v(outp) - v(outn)
let vinj = v(xchan.inj_p) - v(xchan.inj_n)
foreach after 1 2 5 10 30 60 120
  let when = 5u + $after * 1u
  meas tran level find vout at=$&when
  let level_mv = 1e3 * level
  echo "offset_{$after}us_mv = $&level_mv"
end
meas tran level find vinj at=6u
let level_mv = 1e3 * level
echo "injection_1us_mv = $&level_mv"

* last time the offset is above 10 mV and 1 mV, from the step
let late = time * (abs(vout) gt 10m) * (time gt 5u)
let settle_10mv_us = vecmax(late) * 1e6 - 5
if vecmax(late) eq 0
  let settle_10mv_us = 0
end
echo "settle_10mv_us = $&settle_10mv_us"
let late = time * (abs(vout) gt 1m) * (time gt 5u)
if vecmax(late) ge time[length(time) - 1]
  echo "error: the offset is still above 1 mV at the end of the run"
  quit 1
end
let settle_1mv_us = vecmax(late) * 1e6 - 5
if vecmax(late) eq 0
  let settle_1mv_us = 0
end
echo "settle_1mv_us = $&settle_1mv_us"
.endc

.end
