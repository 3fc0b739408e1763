Mastertrim im3 testbench: two tones at 1.0 and 1.2 MHz, 400 mVppd each at the output
* ----------------------------------------------------------------------------
* im3.sp                 two-tone intermodulation and output headroom
* ----------------------------------------------------------------------------

* A trimmed channel: vos_in_mv of static input offset with the DAC at the
* code that cancels it, and the input common mode at vcm_in. The DAC current
* moves the outputs, which takes headroom from the two-tone swing.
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
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.include "$ROOT/benches/dac_search.spice"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vrst dc = 0

* ----------------------------------------------------------------------------
* Operating point with the servo closed
* ----------------------------------------------------------------------------

op
if v(xchan.xcore.int_rst) gt 0.1 * $vhi
  echo "error: integrator reset does not read back low"
  quit 1
end
let out_cm_v = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm_v"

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
* Leveled two-tone run
* ----------------------------------------------------------------------------

* small-signal gain at each tone
ac lin 1 1meg 1meg
let source = 0.2 / mag(v(outp) - v(outn))
set small1 = "$&source"
set source1 = "$&source"
ac lin 1 1.2meg 1.2meg
let source = 0.2 / mag(v(outp) - v(outn))
set small2 = "$&source"
set source2 = "$&source"
save outp outn inp inn xchan.xcore.int_rst

* The first pass only levels the sources, so it stops at 10 us. Its 5 us
* window still holds whole periods of both tones and of every product. The
* step is held to 10 ns, which moves IM3 and IM2 by 0.01 dB against 1 ns.
foreach pass 1 2
  set applied1 = $source1
  set applied2 = $source2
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
  meas tran level find v(xchan.xcore.int_rst) at=8u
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

* how far the leveling moved each source from the small-signal gain, the
* larger of the two
let moved1 = 20 * log10($applied1 / $small1)
let moved2 = 20 * log10($applied2 / $small2)
let compression_db = moved1
if abs(moved2) gt abs(moved1)
  let compression_db = moved2
end
echo "compression_db = $&compression_db"

let vin = v(inp) - v(inn)
wrdata im3.txt vout vin
.endc

.end
