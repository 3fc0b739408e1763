Mastertrim noise testbench: input-referred noise at 16 dB, servo running
* ----------------------------------------------------------------------------
* noise.sp               input-referred noise over the channel band
* ----------------------------------------------------------------------------

* A trimmed channel: a static input offset with the DAC at the code that
* cancels it, because the DAC adds noise once it carries current. The rows
* of the specification run at 15 mV, the trim-range rows at +-25 mV.
.param vcm_in       = 0.9
.param vos_in_mv    = 15
.param source_noise = 0

* one differential source, so that ngspice refers the noise to the
* differential input
vin  diff 0 dc 0 ac 1
vcp  cmp_ref 0 {vcm_in + vos_in_mv * 1m / 2}
vcn  cmn_ref 0 {vcm_in - vos_in_mv * 1m / 2}
esp  srcp cmp_ref diff 0  0.5
esn  srcn cmn_ref diff 0 -0.5

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.include "$ROOT/benches/dac_search.spice"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vrst dc = 0
op
if v(xchan.xcore.int_rst) gt 0.1 * $vhi
  echo "error: integrator reset does not read back low"
  quit 1
end

* ----------------------------------------------------------------------------
* Band from 10 kHz to 1.92 MHz
* ----------------------------------------------------------------------------
* The default sparse solver, because KLU breaks .noise. A linear grid of
* 10 kHz steps puts 1 MHz exactly on point 99, and ngspice integrates the
* density between points as a power law, so 1/f is taken exactly.
noise v(outp, outn) vin lin 192 10k 1.92meg
set band_plot = $curplot
setplot previous

if abs(frequency[99] - 1e6) gt 1
  echo "error: the noise grid does not hold 1 MHz"
  quit 1
end
let vn_1mhz_nv = inoise_spectrum[99] * 1e9
let vn_10khz_nv = inoise_spectrum[0] * 1e9
let vn_band_uv = {$band_plot}.inoise_total * 1e6
if vn_band_uv le 0 or vn_1mhz_nv le 0
  echo "error: no input noise over the band"
  quit 1
end
echo "vn_1mhz_nv = $&vn_1mhz_nv"
echo "vn_10khz_nv = $&vn_10khz_nv"
echo "vn_band_uv = $&vn_band_uv"
wrdata noise_band.txt inoise_spectrum

* ----------------------------------------------------------------------------
* Contributors at 1 MHz
* ----------------------------------------------------------------------------
noise v(outp, outn) vin lin 1 1meg 1meg 1
wrdata noise.txt all
.endc

.end
