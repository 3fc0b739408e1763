Mastertrim curves testbench: gain of each code and noise density, servo running
* ----------------------------------------------------------------------------
* curves.sp              gain curves and noise density for the datasheet
* ----------------------------------------------------------------------------

* Trimmed against 15 mV as the noise testbench is, with every gain code on
* its own DAC code from the static search.
.param vcm_in       = 0.9
.param vos          = 15m
.param source_noise = 0

* one differential source, so that ngspice refers the noise to the
* differential input
vin  diff 0 dc 0 ac 1
vcp  cmp_ref 0 {vcm_in + vos/2}
vcn  cmn_ref 0 {vcm_in - vos/2}
esp  srcp cmp_ref diff 0  0.5
esn  srcn cmn_ref diff 0 -0.5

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

  op
  let wrong = v(xchan.xcore.int_rst) gt 0.1 * $vhi
  foreach k 0 1 2 3
    let wrong = wrong + (abs(v(xchan.xcore.gsel$k) - ($k lt $g) * $vhi) gt 0.1 * $vhi)
  end
  if wrong gt 0
    echo "error: control nets do not read back as gain code $g"
    quit 1
  end
  let out_cm_v = (v(outp) + v(outn)) / 2
  echo "out_cm_g{$g}_v = $&out_cm_v"

  ac dec 20 10 100meg
  let gain_db = db(v(outp) - v(outn))
  meas ac gain_1mhz find gain_db at=1meg
  echo "gain_g{$g}_db = $&gain_1mhz"
  wrdata gain_g{$g}.txt gain_db
end

* ----------------------------------------------------------------------------
* Noise density at 16 dB
* ----------------------------------------------------------------------------
* the default sparse solver, because KLU breaks .noise
noise v(outp, outn) vin dec 10 1k 100meg
setplot previous
let vn_nv = inoise_spectrum * 1e9
wrdata noise_density.txt vn_nv

* 1 MHz is point 30 of the sweep
if abs(frequency[30] / 1meg - 1) gt 1e-6
  echo "error: the noise sweep has no point at 1 MHz"
  quit 1
end
let vn_1mhz_nv = vn_nv[30]
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc

.end
