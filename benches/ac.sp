Mastertrim ac testbench: servo high-pass corner and bandwidth at 16 dB
* ----------------------------------------------------------------------------
* ac.sp                  servo corner and bandwidth at 16 dB
* ----------------------------------------------------------------------------

.param vcm_in       = 0.9
.param source_noise = 1

vsp srcp 0 dc {vcm_in} ac 0.5
vsn srcn 0 dc {vcm_in} ac 0.5 180

.include "$ROOT/benches/channel_fixture.spice"
.include "$ROOT/benches/static_control.spice"

xchan vdd 0 inp inn outp outn
+ gsel_in0 gsel_in1 gsel_in2 gsel_in3
+ dac_in0 dac_in1 dac_in2 dac_in3 dac_in4 dac_in5
+ rst_in strobe_in cmp mt_channel

.include "$ROOT/benches/dac_search.spice"

.control
set num_threads=1
alter vrst dc = 0
op
if v(xchan.xcore.int_rst) gt 0.1 * $vhi
  echo "error: integrator reset does not read back low"
  quit 1
end

* common mode of the injection gates against the input's
let inj_cm_error_mv = 1e3 * ((v(xchan.inj_p) + v(xchan.inj_n)) / 2 - (v(inp) + v(inn)) / 2)
echo "inj_cm_error_mv = $&inj_cm_error_mv"

ac dec 40 10 100meg
let gain_db = db(v(outp) - v(outn))
meas ac peak_db max gain_db
let corner_db = peak_db - 3
meas ac low_hz when gain_db=corner_db rise=1
meas ac high_hz when gain_db=corner_db fall=last
let hp_khz = low_hz / 1e3
let bw_mhz = high_hz / 1e6
echo "peak_gain_db = $&peak_db"
echo "hp_khz = $&hp_khz"
echo "bw_mhz = $&bw_mhz"
.endc

.end
