Mastertrim im3 testbench: two tones at 1.0 and 1.2 MHz, 400 mVppd each at the output
* ----------------------------------------------------------------------------
* im3.sp                 two-tone third-order intermodulation
* ----------------------------------------------------------------------------

* A trimmed channel: 15 mV of static input offset with the DAC at the code
* that cancels it. The DAC current then sits in one load and lowers that
* output, which takes headroom from the two-tone swing.
.param vcm_in       = 0.9
.param vos          = 15m
.param source_noise = 1

* two tones a side; the amplitudes are set below from the measured gain
vcmp cmp_ref 0 {vcm_in + vos/2}
vsp1 tonep cmp_ref dc 0 ac 0.5     sin(0 0 1meg)
vsp2 srcp  tonep   dc 0            sin(0 0 1.2meg)
vcmn cmn_ref 0 {vcm_in - vos/2}
vsn1 tonen cmn_ref dc 0 ac 0.5 180 sin(0 0 1meg)
vsn2 srcn  tonen   dc 0            sin(0 0 1.2meg)

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.include "$ROOT/benches/dac_search.spice"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vrst dc = 0

* small-signal gain at each tone
ac lin 1 1meg 1meg
let source = 0.2 / mag(v(outp) - v(outn))
set source1 = "$&source"
ac lin 1 1.2meg 1.2meg
let source = 0.2 / mag(v(outp) - v(outn))
set source2 = "$&source"
save outp outn inp inn xchan.xcore.int_rst

* two passes: the second corrects each source for the large-signal gain
foreach pass 1 2
  let half = $source1 / 2
  alter @vsp1[sin] = [ 0 $&half 1meg ]
  let half = -$source1 / 2
  alter @vsn1[sin] = [ 0 $&half 1meg ]
  let half = $source2 / 2
  alter @vsp2[sin] = [ 0 $&half 1.2meg ]
  let half = -$source2 / 2
  alter @vsn2[sin] = [ 0 $&half 1.2meg ]
  tran 1n 15u 5u 1n
  meas tran level find v(xchan.xcore.int_rst) at=10u
  if level gt 0.1 * $vhi
    echo "error: integrator reset does not read back low"
    quit 1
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
wrdata im3.txt vout vin
.endc

.end
