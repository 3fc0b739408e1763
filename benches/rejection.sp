Mastertrim rejection testbench: CMRR and PSRR of the trimmed channel at 1 MHz
* ----------------------------------------------------------------------------
* rejection.sp           common-mode and supply rejection at 1 MHz
* ----------------------------------------------------------------------------

* The channel is trimmed against vos_in_mv of static input offset, servo
* closed, 16 dB. The offset leaves the input pair off balance, which turns
* common-mode and supply signals into a differential output.
.param vcm_in       = 0.9
.param vos_in_mv    = 15
.param source_noise = 1

vsp srcp 0 dc {vcm_in + vos_in_mv / 2000} ac 0
vsn srcn 0 dc {vcm_in - vos_in_mv / 2000} ac 0

.include "$ROOT/benches/channel_fixture.spice"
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

* differential gain
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
set differential = "$&gain"

* common mode to differential output
alter @vsp[acmag] = 1
alter @vsn[acmag] = 1
alter @vsn[acphase] = 0
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
set common = "$&gain"

* supply to differential output
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1meg 1meg
let gain = mag(v(outp) - v(outn))
set supply = "$&gain"

if $common le 0 or $supply le 0
  echo "error: no common-mode or supply path to the output"
  quit 1
end
let gain_db = 20 * log10($differential)
let cmrr_db = 20 * log10($differential / $common)
let psrr_db = 20 * log10($differential / $supply)
echo "gain_db = $&gain_db"
echo "cmrr_db = $&cmrr_db"
echo "psrr_db = $&psrr_db"
.endc

.end
