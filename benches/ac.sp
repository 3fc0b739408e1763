Mastertrim ac testbench: servo high-pass corner and bandwidth at 16 dB
* ----------------------------------------------------------------------------
* ac.sp                  servo corner and bandwidth at 16 dB
* ----------------------------------------------------------------------------

* A trimmed channel: 15 mV of static input offset with the DAC at the code
* that cancels it, as in the im3 and loops testbenches, because the current
* of a trimmed DAC takes output headroom that the untrimmed channel keeps.
.param vcm_in       = 0.9
.param vos          = 15m
.param source_noise = 1

vsp srcp 0 dc {vcm_in + vos/2} ac 0.5
vsn srcn 0 dc {vcm_in - vos/2} ac 0.5 180

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/klu_solver.spice"
.include "$ROOT/benches/static_control.spice"

.include "$ROOT/benches/channel_closed.spice"

.include "$ROOT/benches/dac_search.spice"

.control
set num_threads=1
alter vrst dc = 0
op
if v(xchan.xcore.int_rst) gt 0.1 * $vhi
  echo "error: integrator reset does not read back low"
  quit 1
end

* operating point
let inj_cm_error_mv = 1e3 * ((v(xchan.inj_p) + v(xchan.inj_n)) / 2 - (v(inp) + v(inn)) / 2)
let out_cm_v = (v(outp) + v(outn)) / 2
echo "inj_cm_error_mv = $&inj_cm_error_mv"
echo "out_cm_v = $&out_cm_v"

* The servo's sensitivity rises above 1 past the injection filter's pole,
* so the passband peaks near 10 kHz. Both corners are taken 3 dB below the
* gain at 1 MHz, not below that peak.
ac dec 40 10 100meg
let gain_db = db(v(outp) - v(outn))
let mid_db = 0
let peak_db = 0
let low_hz = -1
let high_hz = -1
meas ac mid_db find gain_db at=1meg
meas ac peak_db max gain_db
let corner_db = mid_db - 3
meas ac low_hz when gain_db=corner_db rise=1
meas ac high_hz when gain_db=corner_db fall=last
if low_hz le 0 or high_hz le 1meg or low_hz ge 1meg
  echo "error: no corner 3 dB below the gain at 1 MHz"
  quit 1
end
let hp_khz = low_hz / 1e3
let bw_mhz = high_hz / 1e6
let peaking_db = peak_db - mid_db
echo "gain_1mhz_db = $&mid_db"
echo "peaking_db = $&peaking_db"
echo "hp_khz = $&hp_khz"
echo "bw_mhz = $&bw_mhz"
.endc

.end
