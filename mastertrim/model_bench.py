# ----------------------------------------------------------------------------
# model_bench.py         model parameters from blocks, f_hp against transistors
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .channel_model import AC_SOURCES, PARAMETERS, ROOT, channel_deck, formula_hp_hz, osdi
from .modelfit import FitError, cubic_fit, figures, fitted_gain, lower_corner, noise_fit, two_pole_fit
from .waveform import WaveformError, column, read_wrdata

GAIN_CODES = 5
PROBE_HZ = 10e3

# The channel's noise testbench trims the DAC against this input offset, and
# the DAC's units add noise once they carry current.
NOISE_OFFSET_V = 15e-3

CONTROL_SOURCES = f""".include "{ROOT}/benches/static_control.spice"

xbg0  gsel_in0  0 0 vdd vdd gsel0   sky130_fd_sc_hd__buf_2
xbg1  gsel_in1  0 0 vdd vdd gsel1   sky130_fd_sc_hd__buf_2
xbg2  gsel_in2  0 0 vdd vdd gsel2   sky130_fd_sc_hd__buf_2
xbg3  gsel_in3  0 0 vdd vdd gsel3   sky130_fd_sc_hd__buf_2
xbd0  dac_in0   0 0 vdd vdd dac0    sky130_fd_sc_hd__buf_2
xbd1  dac_in1   0 0 vdd vdd dac1    sky130_fd_sc_hd__buf_2
xbd2  dac_in2   0 0 vdd vdd dac2    sky130_fd_sc_hd__buf_2
xbd3  dac_in3   0 0 vdd vdd dac3    sky130_fd_sc_hd__buf_2
xbd4  dac_in4   0 0 vdd vdd dac4    sky130_fd_sc_hd__buf_2
xbd5  dac_in5   0 0 vdd vdd dac5    sky130_fd_sc_hd__buf_2
xbr   rst_in    0 0 vdd vdd int_rst sky130_fd_sc_hd__buf_2
xbs   strobe_in 0 0 vdd vdd strobe  sky130_fd_sc_hd__buf_2
xbc   cmp_p     0 0 vdd vdd cmp     sky130_fd_sc_hd__buf_2
xbcn  cmp_n     0 0 vdd vdd cmp_nc  sky130_fd_sc_hd__buf_2"""

# every control net at the level of gain code g, DAC off, reset held
READ_BACK = """let wrong = abs(v(int_rst) - $vhi) gt 0.1 * $vhi
foreach k 0 1 2 3
  let wrong = wrong + (abs(v(gsel$k) - ($k lt $g) * $vhi) gt 0.1 * $vhi)
end
foreach k 0 1 2 3 4
  let wrong = wrong + (v(dac$k) gt 0.1 * $vhi)
end
if wrong gt 0
  echo "error: control nets do not read back as gain code $g"
  quit 1
end"""

SET_GAIN = """foreach k 0 1 2 3
  let pin = ($k lt $g) * $vhi
  alter vg$k dc = $&pin
end"""


# ----------------------------------------------------------------------------
# Transfer curve
# ----------------------------------------------------------------------------

RAMP_UP = (3e-6, 31e-6)       # the input ramps from -70 to +70 mV
RAMP_DOWN = (32e-6, 60e-6)    # and back
TRANSFER_POINTS = np.linspace(-0.07, 0.07, 29)
# the block decks' input source: to -70 mV within 2 us, then the two ramps
RAMP_PWL = ("pwl(0 0 2u {lo} {u0} {lo} {u1} {hi} {d0} {hi} {d1} {lo})"
            .format(lo=TRANSFER_POINTS[0], hi=TRANSFER_POINTS[-1], u0=RAMP_UP[0], u1=RAMP_UP[1],
                    d0=RAMP_DOWN[0], d1=RAMP_DOWN[1]))


def ramp_transfer(time, vin, vout):
    """Transfer curve at 29 input levels from the up and down ramps, averaged."""
    curves = []
    for start, stop in (RAMP_UP, RAMP_DOWN):
        ramp = (time >= start) & (time <= stop)
        order = np.argsort(vin[ramp])
        x, y = vin[ramp][order], vout[ramp][order]
        if x.size < 2 or x[0] > TRANSFER_POINTS[0] + 1e-6 or x[-1] < TRANSFER_POINTS[-1] - 1e-6:
            raise FitError("the transfer ramp does not span -70 to +70 mV")
        curves.append(np.interp(TRANSFER_POINTS, x, y))
    return TRANSFER_POINTS, (curves[0] + curves[1]) / 2


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def core_nodesets():
    """The channel testbenches' starting point, for the same nets of this deck.

    The block deck instantiates the blocks of mt_channel_core under the same
    names, so the fixture's nodesets apply with the core's path taken off.
    Without them every operating point of the deck needed gmin stepping.
    """
    fixture = ROOT / "benches" / "channel_fixture.spice"
    lines = [line.replace("xchan.xcore.", "")
             for line in fixture.read_text().splitlines()
             if line.lower().startswith(".nodeset")]
    if not lines:
        raise FitError(f"{fixture}: no nodesets")
    return "\n".join(lines)


def block_deck(title, header, netlist, gates, control):
    """mt_vga with its bias, the servo in reset, the DAC, the comparator and 2 pF.

    gates is None when the servo drives the injection gates, or the DC level
    of (injp, injn) when a source drives them and the servo's output floats.
    """
    if gates is None:
        servo_out, gate_lines = "injp injn", ""
    else:
        servo_out = "servo_p servo_n"
        gate_lines = (f"vjd  jdiff 0 dc 0 ac 0\n"
                      f"vjp  jp 0 dc {gates[0]:.6f}\n"
                      f"vjn  jn 0 dc {gates[1]:.6f}\n"
                      f"ejp  injp jp jdiff 0  0.5\n"
                      f"ejn  injn jn jdiff 0 -0.5")
    return f"""{title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/build/netlist/mt_servo.spice"

vdd vdd 0 {{vdd}}

* one differential source, so that .noise refers to the differential input;
* its ramp of -70 to +70 mV and back serves the transfer curve's transient
vin  diff 0 dc 0 ac 1 {RAMP_PWL}
vcm  cm_ref 0 0.9
esp  srcp cm_ref diff 0  0.5
esn  srcn cm_ref diff 0 -0.5
rsp  srcp inp 500 noisy=0
rsn  srcn inn 500 noisy=0
cip  inp 0 2p
cin  inn 0 2p

xvga    vdd 0 inp inn outp outn injp injn gsel0 gsel1 gsel2 gsel3 vtail mt_vga
xvbias  vdd 0 inp inn vbn vtail vcmi vdac mt_vga_bias
xbias   vdd 0 vbn vbp mt_bias
xservo  vdd 0 outp outn {servo_out} int_rst vcmi vbn vbp
+       ota_op ota_on ota_op ota_on cmc cmc mt_servo
xdac    vdd 0 outp outn dac0 dac1 dac2 dac3 dac4 dac5 vdac mt_dac
xcomp   vdd 0 outp outn strobe cmp_p cmp_n mt_comp
clp outp 0 2p
cln outn 0 2p
{gate_lines}

{core_nodesets()}

{CONTROL_SOURCES}

.control
set num_threads=1
set strict_errorhandling
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0
{control}
.endc

.end
"""


def vga_control():
    return f"""op
let vhi = v(vdd)
set vhi = "$&vhi"
set g = 4
{READ_BACK}
let injp_v = v(injp)
let injn_v = v(injn)
let out_cm_v = (v(outp) + v(outn)) / 2
let out_offset_mv = 1e3 * (v(outp) - v(outn))
echo "injp_v = $&injp_v"
echo "injn_v = $&injn_v"
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"

* DAC at magnitude 1 of each sign
alter vd0 dc = $vhi
op
let dac_plus_mv = 1e3 * (v(outp) - v(outn))
echo "dac_plus_mv = $&dac_plus_mv"
alter vd5 dc = 0
op
let dac_minus_mv = 1e3 * (v(outp) - v(outn))
echo "dac_minus_mv = $&dac_minus_mv"
alter vd0 dc = 0
alter vd5 dc = $vhi

* gain and poles of each code
foreach g 0 1 2 3 4
{SET_GAIN}
  op
{READ_BACK}
  ac dec 20 1k 1g
  let hr = real(v(outp) - v(outn))
  let hi = imag(v(outp) - v(outn))
  wrdata gain_g$g hr hi
end

* DAC trimmed against the offset of the noise testbench, servo held. Only
* set variables outlive an operating point, so each trial's bits are strings.
alter vin dc = {NOISE_OFFSET_V:g}
set code = 0
foreach b 32 16 8 4 2 1 0
  if $b gt 0
    let trial = $code + $b
  else
    let trial = $code
  end
  let sign = trial ge 32
  let mag = sign * (trial - 32) + (1 - sign) * (31 - trial)
  set sign = "$&sign"
  set trial = "$&trial"
  set bits = ( )
  foreach k 0 1 2 3 4
    let bit = mag - 2 * floor(mag / 2)
    let mag = floor(mag / 2)
    set bits = ( $bits "$&bit" )
  end
  foreach k 0 1 2 3 4
    let index = $k + 1
    set index = "$&index"
    let pin = $bits[$index] * $vhi
    alter vd$k dc = $&pin
  end
  let pin = $sign * $vhi
  alter vd5 dc = $&pin
  op
  let wrong = abs(v(dac5) - $sign * $vhi) gt 0.1 * $vhi
  foreach k 0 1 2 3 4
    let index = $k + 1
    set index = "$&index"
    let wrong = wrong + (abs(v(dac$k) - $bits[$index] * $vhi) gt 0.1 * $vhi)
  end
  if wrong gt 0
    echo "error: DAC pins do not read back as code $trial"
    quit 1
  end
  if $b gt 0
    if v(outp) - v(outn) gt 0
      set code = $trial
    end
  end
end
let noise_residual_mv = 1e3 * (v(outp) - v(outn))
echo "noise_dac_code = $code"
echo "noise_residual_mv = $&noise_residual_mv"

* the default sparse solver, because KLU breaks .noise
noise v(outp, outn) vin dec 10 100 10meg
setplot previous
wrdata noise.txt inoise_spectrum

* back to zero input and zero DAC magnitude
alter vin dc = 0
foreach k 0 1 2 3 4
  alter vd$k dc = 0
end
alter vd5 dc = $vhi

* transfer curve: the input ramps at 5 mV/us up and down, and the two
* ramps are averaged, which cancels the VGA's lag to first order. A DC sweep
* of 29 points needed gmin stepping at every point at tt (see the note on the
* CI time budget).
tran 10n {RAMP_DOWN[1]} 0 50n
let vout = v(outp) - v(outn)
let vsweep = v(diff)
wrdata transfer.txt vsweep vout"""


def injection_control():
    return f"""op
let vhi = v(vdd)
set vhi = "$&vhi"
set g = 4
{READ_BACK}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let input_re = real(v(outp) - v(outn))
let input_im = imag(v(outp) - v(outn))
echo "input_re = $&input_re"
echo "input_im = $&input_im"
alter vin ac = 0
alter vjd ac = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let gate_re = real(v(outp) - v(outn))
let gate_im = imag(v(outp) - v(outn))
echo "gate_re = $&gate_re"
echo "gate_im = $&gate_im\""""


def integ_deck(header, netlist, sense_v, sum_v):
    """Three copies of mt_integ, each with one port driven: R, C and the filter."""
    return f"""Mastertrim model bench: integrator passives of mt_integ
.include "{header}"
.include "{netlist}"

vdd vdd 0 {{vdd}}
vlo lo 0 0

* input resistor: vinp driven, sum node held
vra  ra   0 dc {sense_v:.6f} ac 1
vrn  rn   0 dc {sense_v:.6f}
vrs  rs   0 dc {sum_v:.6f}
vro  ro   0 dc {sum_v:.6f}
xr   vdd 0 ra rn rs rs ro ro rjp rjn lo mt_integ

* integrating capacitor: sumn driven, outp held
vci  ci   0 dc {sense_v:.6f}
vcs  cs   0 dc {sum_v:.6f}
vcd  cd   0 dc {sum_v:.6f} ac 1
vco  co   0 dc {sum_v:.6f}
xc   vdd 0 ci ci cs cd co co cjp cjn lo mt_integ

* injection filter: injp driven, outp held
vfi  fi   0 dc {sense_v:.6f}
vfs  fs   0 dc {sum_v:.6f}
vfo  fo   0 dc {sum_v:.6f}
vfj  fj   0 dc {sum_v:.6f} ac 1
xf   vdd 0 fi fi fs fs fo fo fj fjn lo mt_integ

.control
set num_threads=1
set strict_errorhandling
optran 1 1 1 0 10u 0
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let omega = 2 * pi * {PROBE_HZ:g}
let res_int = 1 / real(-i(vra))
let cap_int = abs(imag(i(vco))) / omega
let res_filter = 1 / real(-i(vfj))
let cap_filter = imag(-i(vfj)) / omega
echo "res_int = $&res_int"
echo "cap_int = $&cap_int"
echo "res_filter = $&res_filter"
echo "cap_filter = $&cap_filter"
.endc

.end
"""


def transistor_deck(header, netlist):
    """benches/ac.sp with the corner's header and cells."""
    lines = (ROOT / "benches" / "ac.sp").read_text().splitlines()
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]) + "\n"


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def response(path):
    waves = read_wrdata(path)
    return column(waves, "frequency", path), column(waves, "hr", path) + 1j * column(waves, "hi", path)


def block_parameters(folder, header, netlist):
    log = ngspice.run(folder, "vga", block_deck("Mastertrim model bench: mt_vga block", header, netlist,
                                                None, vga_control()))
    levels = figures(log, ["injp_v", "injn_v", "out_cm_v", "out_offset_mv", "dac_plus_mv", "dac_minus_mv",
                           "noise_dac_code", "noise_residual_mv"])

    printed = {}
    for code in range(GAIN_CODES - 1):
        printed[f"gain_g{code}"] = fitted_gain(*response(Path(folder) / f"gain_g{code}"))

    # the poles of 16 dB serve every code
    gain, pole1, pole2 = two_pole_fit(*response(Path(folder) / f"gain_g{GAIN_CODES - 1}"))
    printed[f"gain_g{GAIN_CODES - 1}"] = gain
    printed["pole1_mhz"], printed["pole2_mhz"] = pole1 / 1e6, pole2 / 1e6

    waves = read_wrdata(Path(folder) / "noise.txt")
    white, flicker = noise_fit(column(waves, "frequency"), column(waves, "inoise_spectrum"))
    printed["noise_white_nv"] = white * 1e9
    printed["noise_flicker_uv"] = flicker * 1e6

    waves = read_wrdata(Path(folder) / "transfer.txt")
    _, cubic = cubic_fit(*ramp_transfer(column(waves, "time"), column(waves, "vsweep"),
                                        column(waves, "vout")))
    printed["cubic_per_v2"] = cubic
    printed["offset_mv"] = levels["out_offset_mv"] / printed["gain_g4"]
    printed["out_cm_v"] = levels["out_cm_v"]

    # the DAC's output step about zero magnitude, for the model's trim runs
    extra = {"dac_step_mv": (abs(levels["dac_plus_mv"] - levels["out_offset_mv"])
                             + abs(levels["dac_minus_mv"] - levels["out_offset_mv"])) / 2,
             "injection_cm_v": (levels["injp_v"] + levels["injn_v"]) / 2,
             "noise_dac_code": levels["noise_dac_code"],
             "noise_residual_mv": levels["noise_residual_mv"],
             "noise_1mhz_nv": math.sqrt(white ** 2 + flicker ** 2 / 1e6) * 1e9}

    log = ngspice.run(folder, "injection", block_deck("Mastertrim model bench: injection gates of mt_vga",
                                                      header, netlist, (levels["injp_v"], levels["injn_v"]),
                                                      injection_control()))
    values = figures(log, ["input_re", "input_im", "gate_re", "gate_im"])
    ratio = complex(values["gate_re"], values["gate_im"]) / complex(values["input_re"], values["input_im"])
    if ratio.real <= 0 or abs(ratio.imag) > 0.05 * ratio.real:
        raise FitError(f"injection ratio {ratio:.4g} is not a positive real number")
    printed["injection_ratio"] = ratio.real

    log = ngspice.run(folder, "integ", integ_deck(header, netlist, levels["out_cm_v"], extra["injection_cm_v"]))
    values = figures(log, ["res_int", "cap_int", "res_filter", "cap_filter"])
    for name, value in values.items():
        if value <= 0:
            raise FitError(f"{name} = {value:g} is not positive")
    printed["res_int_mohm"] = values["res_int"] / 1e6
    printed["cap_int_pf"] = values["cap_int"] * 1e12
    printed["res_filter_mohm"] = values["res_filter"] / 1e6
    printed["cap_filter_pf"] = values["cap_filter"] * 1e12
    return printed, extra


def model_corner(folder, printed):
    control = """op
ac dec 40 10 100meg
let gain_db = db(v(outp) - v(outn))
wrdata model_ac.txt gain_db"""
    body = "vgain gain 0 4\nvrst  rst  0 0\nvtrim trim 0 0"
    ngspice.run(folder, "model", channel_deck("Mastertrim model bench: channel model at 16 dB",
                                              printed, AC_SOURCES, body, control))
    path = Path(folder) / "model_ac.txt"
    waves = read_wrdata(path)
    return lower_corner(column(waves, "frequency", path), column(waves, "gain_db", path))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="channel model against the transistors at one corner")
    parser.parse_args(argv)
    try:
        header, netlist, folder = (os.environ[name] for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set (run under signoff)", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        osdi()
        printed, extra = block_parameters(folder / "blocks", header, netlist)
        for _, name, _ in PARAMETERS:
            print(f"{name} = {printed[name]:.6g}")
        for name, value in extra.items():
            print(f"{name} = {value:.6g}")
        print(f"formula_hp_khz = {formula_hp_hz(printed) / 1e3:.6g}")
        sys.stdout.flush()

        model_hz = model_corner(folder / "model", printed)
        log = ngspice.run(folder / "channel", "ac", transistor_deck(header, netlist))
        transistor_khz = figures(log, ["hp_khz"])["hp_khz"]
    except (ngspice.SimulationError, FitError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"model_hp_khz = {model_hz / 1e3:.6g}")
    print(f"transistor_hp_khz = {transistor_khz:.6g}")
    print(f"hp_error_pct = {100 * abs(model_hz / 1e3 - transistor_khz) / transistor_khz:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
