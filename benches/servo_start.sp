Mastertrim servo start testbench: the held servo OTA from a low output start
* ----------------------------------------------------------------------------
* servo_start.sp         held servo amplifier from outputs at 0.3 V
* ----------------------------------------------------------------------------

* The closed channel at 16 dB with 15 mV of input offset, the DAC at zero
* magnitude and the integrator in reset. The supply is up, and the run starts
* with the servo OTA's outputs at 0.3 V and the CMFB output cmc at vdd, the
* state a supply ramp can leave it in. The operating point holds those three
* nets at their start values and finds the rest; the run then releases them.
* The OTA's output common mode must reach vcmi and stay there, well before
* the 16 dB search starts, about 76 us after vdd is up.
.param vcm_in       = 0.9
.param source_noise = 1
.param vos_in_mv    = 15

vsp srcp 0 {vcm_in + vos_in_mv * 1m / 2}
vsn srcn 0 {vcm_in - vos_in_mv * 1m / 2}

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/static_control.spice"
.include "$ROOT/benches/channel_closed.spice"

.ic v(xchan.ota_op)=0.3 v(xchan.ota_on)=0.3 v(xchan.cmc)={vdd}

.control
set num_threads=1
save xchan.ota_op xchan.ota_on xchan.cmc xchan.xcore.vcmi
* A coarser step can carry the run out of a low state that a 10 ns step
* keeps, so the step is capped at 10 ns.
tran 10n 150u 0 10n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* largest distance of the OTA's output common mode from vcmi over the last
* 60 us, and the common mode's mean there
let cm_error = (v(xchan.ota_op) + v(xchan.ota_on)) / 2 - v(xchan.xcore.vcmi)
let tail = time ge 90u
let worst = vecmax(abs(cm_error) * tail)
let ota_cm_error_mv = 1e3 * worst
meas tran cm_mean avg cm_error from=90u to=150u
let ota_cm_mean_mv = 1e3 * cm_mean
* time after which the common mode stays within 50 mV of vcmi
let away = time * (abs(cm_error) gt 50m)
let ota_cm_settle_us = 1e6 * vecmax(away)
echo "ota_cm_error_mv = $&ota_cm_error_mv"
echo "ota_cm_mean_mv = $&ota_cm_mean_mv"
echo "ota_cm_settle_us = $&ota_cm_settle_us"
quit 0
.endc

.end
