Mastertrim tone testbench: gain of each code at 1 MHz, servo running
* ----------------------------------------------------------------------------
* tone.sp                gain of each code at 1 MHz
* ----------------------------------------------------------------------------

* 15 mV of static input offset with the DAC at the code that cancels it, so
* that the supply current is that of a trimmed channel
.param vcm_in       = 0.9
.param vos          = 15m
.param amp          = 10m
.param source_noise = 1

vsp srcp 0 dc {vcm_in + vos/2} sin({vcm_in + vos/2} { amp/2} 1meg)
vsn srcn 0 dc {vcm_in - vos/2} sin({vcm_in - vos/2} {-amp/2} 1meg)

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.control
set num_threads=1
set gains = ( 0 1 2 3 4 )
.endc

.include "$ROOT/benches/dac_search.spice"

.control
set wr_singlescale
set wr_vecnames
* input common mode of the sources, for the offset run at the end
let vcm_mid = (v(srcp) + v(srcn)) / 2
set vcm_mid = "$&vcm_mid"

alter vrst dc = 0
save outp outn srcp srcn vdd#branch xchan.xcore.int_rst xchan.xcore.gsel0 xchan.xcore.gsel1 xchan.xcore.gsel2 xchan.xcore.gsel3

foreach g 0 1 2 3 4
  * gain code and its DAC code
  let index = $g + 1
  set index = "$&index"
  let sign = $codes[$index] ge 32
  let mag = sign * ($codes[$index] - 32) + (1 - sign) * (31 - $codes[$index])
  foreach k 0 1 2 3
    let pin = ($k lt $g) * $vhi
    alter vg$k dc = $&pin
  end
  foreach k 0 1 2 3 4
    let pin = (floor(mag / 2^$k) - 2 * floor(mag / 2^($k + 1))) * $vhi
    alter vd$k dc = $&pin
  end
  let pin = sign * $vhi
  alter vd5 dc = $&pin

  * A 10 ns step cap puts 100 points in a period of the tone, and the gains
  * and currents agree with a 2 ns cap to 0.0001 dB and 0.001 uA.
  tran 2n 8u 0 10n

  * read back the gain code and the released servo
  meas tran level find v(xchan.xcore.int_rst) at=4u
  let wrong = level gt 0.1 * $vhi
  foreach k 0 1 2 3
    meas tran level find v(xchan.xcore.gsel$k) at=4u
    let wrong = wrong + (abs(level - ($k lt $g) * $vhi) gt 0.1 * $vhi)
  end
  if wrong gt 0
    echo "error: control nets do not read back as gain code $g"
    quit 1
  end

  let vout = v(outp) - v(outn)
  let vsrc = v(srcp) - v(srcn)
  wrdata tone_g{$g}.txt vout vsrc
  if $g eq 4
    meas tran idd avg vdd#branch from=4u to=8u
    let idd_ua = -idd * 1e6
    echo "idd_ua = $&idd_ua"
  end
end

* ----------------------------------------------------------------------------
* Supply current at full DAC magnitude
* ----------------------------------------------------------------------------
* 16 dB stays applied, and the sign is that of the code trimmed there. A
* larger static offset or mismatch can leave the trim here, where the DAC
* draws its whole current.
let sign = $codes[5] ge 32
set sign = "$&sign"
foreach k 0 1 2 3 4
  alter vd$k dc = $vhi
end
let pin = $sign * $vhi
alter vd5 dc = $&pin
save vdd#branch xchan.xcore.dac0 xchan.xcore.dac1 xchan.xcore.dac2 xchan.xcore.dac3 xchan.xcore.dac4 xchan.xcore.dac5
tran 2n 4u 0 10n

meas tran level find v(xchan.xcore.dac5) at=2u
let wrong = abs(level - $sign * $vhi) gt 0.1 * $vhi
foreach k 0 1 2 3 4
  meas tran level find v(xchan.xcore.dac$k) at=2u
  let wrong = wrong + (abs(level - $vhi) gt 0.1 * $vhi)
end
if wrong gt 0
  echo "error: DAC nets do not read back as full magnitude"
  quit 1
end

meas tran idd avg vdd#branch from=2u to=4u
let idd_full_scale_ua = -idd * 1e6
echo "idd_full_scale_ua = $&idd_full_scale_ua"

* ----------------------------------------------------------------------------
* Systematic output offset
* ----------------------------------------------------------------------------
* No input offset, the DAC at zero magnitude and the integrator in reset,
* at 16 dB. Run last, so that it changes no figure above.
alter vsp dc = $vcm_mid
alter vsn dc = $vcm_mid
foreach k 0 1 2 3 4 5
  alter vd$k dc = 0
end
alter vrst dc = $vhi
save outp outn srcp srcn xchan.xcore.int_rst xchan.xcore.dac0 xchan.xcore.dac1 xchan.xcore.dac2 xchan.xcore.dac3 xchan.xcore.dac4 xchan.xcore.dac5
op

let wrong = abs(v(xchan.xcore.int_rst) - $vhi) gt 0.1 * $vhi
foreach k 0 1 2 3 4 5
  let wrong = wrong + (v(xchan.xcore.dac$k) gt 0.1 * $vhi)
end
if wrong gt 0
  echo "error: control nets do not read back as DAC off and servo held"
  quit 1
end
if abs(v(srcp) - v(srcn)) gt 1u
  echo "error: the input offset is not zero"
  quit 1
end
let out_offset_mv = (v(outp) - v(outn)) * 1e3
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_offset_mv = $&out_offset_mv"
echo "out_cm_v = $&out_cm_v"
.endc

.end
