Mastertrim gain codes testbench: IM3 and 1 dB compression at each gain code
* ----------------------------------------------------------------------------
* gain_codes.sp          two-tone IM3 and compression of every gain code
* ----------------------------------------------------------------------------

* Each gain code is trimmed against vos_in_mv of static input offset, with
* the servo closed. IM3 is taken as in the im3 testbench, two tones leveled to
* 400 mVppd each at the output. Compression is taken from single 1 MHz tones
* stepped from 0.1 to 1.6 Vpk at the output by the small-signal gain.
.param vcm_in       = 0.9
.param vos_in_mv    = 15
.param source_noise = 1

* two tones a side; the amplitudes are set below from the measured gain
vcmp cmp_ref 0 {vcm_in + vos_in_mv / 2000}
vsp1 tonep cmp_ref dc 0 ac 0.5     sin(0 0 1meg)
vsp2 srcp  tonep   dc 0            sin(0 0 1.2meg)
vcmn cmn_ref 0 {vcm_in - vos_in_mv / 2000}
vsn1 tonen cmn_ref dc 0 ac 0.5 180 sin(0 0 1meg)
vsn2 srcn  tonen   dc 0            sin(0 0 1.2meg)

.include "$ROOT/benches/channel_fixture.spice"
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
alter vrst dc = 0
save outp outn inp inn xchan.xcore.int_rst xchan.xcore.gsel0 xchan.xcore.gsel1 xchan.xcore.gsel2 xchan.xcore.gsel3

foreach g 0 1 2 3 4

  * ----------------------------------------------------------------------------
  * Gain code and its DAC code
  * ----------------------------------------------------------------------------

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

  op
  let wrong = v(xchan.xcore.int_rst) gt 0.1 * $vhi
  foreach k 0 1 2 3
    let wrong = wrong + (abs(v(xchan.xcore.gsel$k) - ($k lt $g) * $vhi) gt 0.1 * $vhi)
  end
  if wrong gt 0
    echo "error: control nets do not read back as gain code $g with the servo closed"
    quit 1
  end

  ac lin 1 1meg 1meg
  let source = 0.2 / mag(v(outp) - v(outn))
  set small1 = "$&source"
  set source1 = "$&source"
  ac lin 1 1.2meg 1.2meg
  let source = 0.2 / mag(v(outp) - v(outn))
  set source2 = "$&source"

  * ----------------------------------------------------------------------------
  * Two tones leveled to 400 mVppd each
  * ----------------------------------------------------------------------------

  foreach pass 1 2
    let half = $source1 / 2
    alter @vsp1[sin] = [ 0 $&half 1meg ]
    let half = -$source1 / 2
    alter @vsn1[sin] = [ 0 $&half 1meg ]
    let half = $source2 / 2
    alter @vsp2[sin] = [ 0 $&half 1.2meg ]
    let half = -$source2 / 2
    alter @vsn2[sin] = [ 0 $&half 1.2meg ]
    if $pass eq 1
      tran 1n 10u 5u 10n
    else
      tran 1n 15u 5u 10n
    end
    linearize
    let vout = v(outp) - v(outn)
    let w1 = 2 * pi * 1e6 * time
    let w2 = 2 * pi * 1.2e6 * time
    let out1 = 2 * sqrt(mean(vout * cos(w1))^2 + mean(vout * sin(w1))^2)
    let out2 = 2 * sqrt(mean(vout * cos(w2))^2 + mean(vout * sin(w2))^2)
    let source = $source1 * 0.2 / out1
    set source1 = "$&source"
    let source = $source2 * 0.2 / out2
    set source2 = "$&source"
  end
  let vin = v(inp) - v(inn)
  wrdata im3_g{$g}.txt vout vin

  * ----------------------------------------------------------------------------
  * One tone stepped in level
  * ----------------------------------------------------------------------------

  alter @vsp2[sin] = [ 0 0 1.2meg ]
  alter @vsn2[sin] = [ 0 0 1.2meg ]
  set step = 0
  foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    let step = $step + 1
    set step = "$&step"
    let half = $level * $small1 / 0.2 / 2
    alter @vsp1[sin] = [ 0 $&half 1meg ]
    let half = -$level * $small1 / 0.2 / 2
    alter @vsn1[sin] = [ 0 $&half 1meg ]
    tran 1n 6u 2u 10n
    linearize
    let vout = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    wrdata compression_g{$g}_{$step}.txt vout vin
  end
end
.endc

.end
