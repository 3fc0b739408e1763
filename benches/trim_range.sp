Mastertrim trim_range testbench: DAC full scale referred to the input at 16 dB
* ----------------------------------------------------------------------------
* trim_range.sp          DAC range referred to the input
* ----------------------------------------------------------------------------

.param vcm_in       = 0.9
.param source_noise = 1

vsp srcp 0 {vcm_in}
vsn srcn 0 {vcm_in}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/static_control.spice"

* buffer outputs at the static code, as a starting point
.nodeset v(xchan.xcore.gsel0)={vdd} v(xchan.xcore.gsel1)={vdd}
.nodeset v(xchan.xcore.gsel2)={vdd} v(xchan.xcore.gsel3)={vdd}
.nodeset v(xchan.xcore.dac0)=0 v(xchan.xcore.dac1)=0 v(xchan.xcore.dac2)=0
.nodeset v(xchan.xcore.dac3)=0 v(xchan.xcore.dac4)=0 v(xchan.xcore.dac5)={vdd}
.nodeset v(xchan.xcore.int_rst)={vdd} v(xchan.xcore.strobe)=0

.include "$ROOT/benches/channel_closed.spice"

.control
set num_threads=1

* An operating point that cannot be found ends the run, as in every other
* channel deck, instead of falling back to a 10 us transient.
set strict_errorhandling
optran 1 1 1 0 10u 0

* zero magnitude, then 1 mV of input for the gain
op
let vhi = v(vdd)
set vhi = "$&vhi"
let out_zero = v(outp) - v(outn)
set out_zero = "$&out_zero"
let cm_zero = (v(outp) + v(outn)) / 2
set cm_zero = "$&cm_zero"
alter vsp dc = 0.9005
alter vsn dc = 0.8995
op
let gain = (v(outp) - v(outn) - $out_zero) / 1m
set gain = "$&gain"
alter vsp dc = 0.9
alter vsn dc = 0.9

* full magnitude of each sign
foreach k 0 1 2 3 4
  alter vd$k dc = $vhi
end
set shifts = ( )
set cm_shift = 0
foreach sign 1 0
  let pin = $sign * $vhi
  alter vd5 dc = $&pin
  op
  let wrong = abs(v(xchan.xcore.dac5) - $sign * $vhi) gt 0.1 * $vhi
  let wrong = wrong + (abs(v(xchan.xcore.int_rst) - $vhi) gt 0.1 * $vhi)
  foreach k 0 1 2 3 4
    let wrong = wrong + (abs(v(xchan.xcore.dac$k) - $vhi) gt 0.1 * $vhi)
  end
  foreach k 0 1 2 3
    let wrong = wrong + (abs(v(xchan.xcore.gsel$k) - $vhi) gt 0.1 * $vhi)
  end
  if wrong gt 0
    echo "error: control nets do not read back as full magnitude, sign $sign"
    quit 1
  end
  let shift = abs(v(outp) - v(outn) - $out_zero) / $gain * 1e3
  set shifts = ( $shifts "$&shift" )
  echo "input-referred shift at sign $sign: $&shift mV"

  * push and pull should cancel in the output common mode
  let cm_move = abs((v(outp) + v(outn)) / 2 - $cm_zero) * 1e3
  if cm_move gt $cm_shift
    set cm_shift = "$&cm_move"
  end
end
let range_mv = $shifts[1]
if $shifts[2] lt range_mv
  let range_mv = $shifts[2]
end
echo "gain_v_per_v = $gain"
echo "range_mv = $&range_mv"
echo "cm_shift_mv = $cm_shift"
.endc

.end
