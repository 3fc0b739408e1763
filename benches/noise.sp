Mastertrim noise testbench: input-referred noise at 16 dB, servo running
* ----------------------------------------------------------------------------
* noise.sp               input-referred noise at 1 MHz
* ----------------------------------------------------------------------------

* A trimmed channel: 15 mV of static input offset with the DAC at the code
* that cancels it, because the DAC adds noise once it carries current.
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

* the default sparse solver, because KLU breaks .noise
noise v(outp, outn) vin lin 1 1meg 1meg 1
let vn_1mhz_nv = inoise_spectrum * 1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"
wrdata noise.txt all
.endc

.end
