Mastertrim static trim testbench: DAC code of the search on operating points at 16 dB
* ----------------------------------------------------------------------------
* trim_static.sp         static DAC search against a static input offset
* ----------------------------------------------------------------------------

.param vcm_in       = 0.9
.param source_noise = 1
.param vos_in_mv    = 15

vsp srcp 0 {vcm_in + vos_in_mv * 1m / 2}
vsn srcn 0 {vcm_in - vos_in_mv * 1m / 2}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.control
set num_threads=1
.endc

.include "$ROOT/benches/dac_search.spice"

.control
* the search leaves its code applied with the servo held
let offset_mv = 1e3 * (v(outp) - v(outn))
echo "code = $code"
echo "offset_mv = $&offset_mv"
.endc

.end
