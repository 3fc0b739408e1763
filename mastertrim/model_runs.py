# ----------------------------------------------------------------------------
# model_runs.py          long servo-settling and two-tone runs on the model
# ----------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
from pathlib import Path

from . import ngspice
from .channel_model import PRINTED, ROOT, channel_deck, read_parameters
from .modelfit import FitError, figures
from .transient import TransientError, settle_time, spectrum, two_tone_im3, value_at
from .waveform import WaveformError, column, read_wrdata

OFFSETS_MV = (15.0, -15.0)
MARKS = (1e-6, 10e-6, 100e-6)
SETTLED_MV = 1.0
WATCH = 2e-3

# mt_ctrl clears the servo for two cycles of its 1 MHz clock on a gain change
CLEAR = 2e-6
EDGE = 10e-9

# the code 0 run settles for longer than its own time constants before the step
PRESETTLE = 3e-3

TONE_HZ = (1.0e6, 1.2e6)
TONE_VPPD = 0.4
SPECTRUM_START = 200e-6
SPECTRUM_STOP = 400e-6
SPECTRUM_STEP = 2e-9
SPECTRUM_TOP_HZ = 3e6


def revision():
    """Short hash of HEAD, marked when the worktree differs from it."""
    run = lambda *words: subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    head = run("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "an unknown commit (git failed)"
    changed = run("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def provenance(target, parameters):
    return (f"# made by `make {target}` (python3 -m mastertrim.model_runs {target}) at commit {revision()}\n"
            f"# model parameters from {parameters}\n")


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def dac_output(code, step):
    """Output change of DAC code 0 to 63 (sign-magnitude, code 32 and up pulls down)."""
    return -step * (code - 32) if code >= 32 else step * (31 - code)


def trim_residual(offset_out, step):
    """Output offset left by the SAR search with an ideal comparator and a linear DAC."""
    code = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if offset_out + dac_output(code + bit, step) > 0:
            code += bit
    return code, dac_output(code, step)


# ----------------------------------------------------------------------------
# Servo settling
# ----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def settling_case(folder, name, printed, offset_mv, gain, trim, reset, event, stop):
    offset = offset_mv * 1e-3
    sources = (f"vsp srcp 0 dc {0.9 + offset / 2:.9g}\n"
               f"vsn srcn 0 dc {0.9 - offset / 2:.9g}")
    body = (f"vgain gain 0 {pwl(gain)}\n"
            f"vrst  rst  0 {pwl(reset)}\n"
            f"vtrim trim 0 {pwl(trim)}")
    control = (f"tran 0.1u {stop:.9g} 0 0.2u\n"
               f"let offset_mv = 1e3 * (v(outp) - v(outn))\n"
               f"wrdata {name}.txt offset_mv")
    ngspice.run(folder, name, channel_deck(f"Mastertrim channel model: servo settling, {name}",
                                           printed, sources, body, control))
    path = Path(folder) / f"{name}.txt"
    waves = read_wrdata(path)
    time, offset_out = column(waves, "time", path), column(waves, "offset_mv", path)
    row = [value_at(time, offset_out, event + mark) for mark in MARKS]
    settled = settle_time(time, offset_out, event, SETTLED_MV)
    return row, settled


def settling(parameters, out):
    printed = read_parameters(parameters)
    step = printed["dac_step_mv"] * 1e-3
    folder = ROOT / "build" / "model_runs" / Path(out).name
    high = 1.8
    rows = []

    for offset_mv in OFFSETS_MV:
        output = printed["gain_g4"] * offset_mv * 1e-3
        code, trim = trim_residual(output, step)
        for trimmed in (False, True):
            correction = trim if trimmed else 0.0
            event = 10e-6
            label = f"release_{'trimmed' if trimmed else 'untrimmed'}_{'plus' if offset_mv > 0 else 'minus'}"
            row, settled = settling_case(
                folder, label, printed, offset_mv,
                gain=[(0, 4)], trim=[(0, correction)],
                reset=[(0, high), (event, high), (event + EDGE, 0)],
                event=event, stop=event + WATCH)
            what = (f"release, DAC code {code}" if trimmed else "release, DAC at zero magnitude")
            rows.append((what, offset_mv, 1e3 * (output + correction), row, settled))

    for offset_mv in OFFSETS_MV:
        before = printed["gain_g0"] * offset_mv * 1e-3
        after = printed["gain_g4"] * offset_mv * 1e-3
        code0, trim0 = trim_residual(before, step)
        code4, trim4 = trim_residual(after, step)
        event = PRESETTLE
        label = f"gain_step_{'plus' if offset_mv > 0 else 'minus'}"
        row, settled = settling_case(
            folder, label, printed, offset_mv,
            gain=[(0, 0), (event, 0), (event + EDGE, 4)],
            trim=[(0, trim0), (event, trim0), (event + EDGE, trim4)],
            reset=[(0, high), (1e-6, high), (1e-6 + EDGE, 0), (event, 0), (event + EDGE, high),
                   (event + CLEAR, high), (event + CLEAR + EDGE, 0)],
            event=event, stop=event + WATCH)
        rows.append((f"gain code 0 to 4, DAC code {code0} to {code4}, servo cleared 2 us",
                     offset_mv, 1e3 * (after + trim4), row, settled))

    lines = [provenance("settling", parameters).rstrip()]
    lines.append("# output offset in mV (differential) after the event; settling to below 1 mV")
    lines.append("# the trim is the SAR search with an ideal comparator and a linear DAC of the printed step")
    header = f"{'case':<58} {'vos_in_mv':>9} {'start_mv':>9} {'at_1us_mv':>10} {'at_10us_mv':>11} " \
             f"{'at_100us_mv':>12} {'settle_us':>10}"
    lines.append(header)
    failures = 0
    for what, offset_mv, start, row, settled in rows:
        shown = f"{settled * 1e6:10.1f}" if settled is not None else f"{'never':>10}"
        failures += settled is None
        lines.append(f"{what:<58} {offset_mv:9.1f} {start:9.2f} {row[0]:10.3f} {row[1]:11.3f} "
                     f"{row[2]:12.3f} {shown}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Long two-tone spectrum
# ----------------------------------------------------------------------------

def tone_input(printed, frequency):
    """Differential input amplitude of one tone for 200 mV peak at the output.

    The two-pole gain sets the level, and the first-order compression of the
    cubic term with two equal tones, 9/4 c b^2, is added back.
    """
    target = TONE_VPPD / 2
    compressed = target / (1 - 2.25 * printed["cubic_per_v2"] * target ** 2)
    gain = printed["gain_g4"] / math.sqrt((1 + (frequency / (printed["pole1_mhz"] * 1e6)) ** 2)
                                          * (1 + (frequency / (printed["pole2_mhz"] * 1e6)) ** 2))
    return compressed / gain


def long_spectrum(parameters, out):
    printed = read_parameters(parameters)
    folder = ROOT / "build" / "model_runs" / "spectrum"
    f1, f2 = TONE_HZ
    a1, a2 = tone_input(printed, f1), tone_input(printed, f2)
    sources = (f"vsp1 srcp mp dc 0.9 sin(0 {a1 / 2:.9g} {f1:g})\n"
               f"vsp2 mp 0 dc 0 sin(0 {a2 / 2:.9g} {f2:g})\n"
               f"vsn1 srcn mn dc 0.9 sin(0 {-a1 / 2:.9g} {f1:g})\n"
               f"vsn2 mn 0 dc 0 sin(0 {-a2 / 2:.9g} {f2:g})")
    body = "vgain gain 0 4\nvrst  rst  0 0\nvtrim trim 0 0"
    control = (f"tran {SPECTRUM_STEP:g} {SPECTRUM_STOP:g} 0 {SPECTRUM_STEP:g}\n"
               f"let vout = v(outp) - v(outn)\n"
               f"wrdata two_tone.txt vout")
    ngspice.run(folder, "two_tone", channel_deck("Mastertrim channel model: long two-tone run at 16 dB",
                                                 printed, sources, body, control))
    path = folder / "two_tone.txt"
    waves = read_wrdata(path)
    frequency, amplitude = spectrum(column(waves, "time", path), column(waves, "vout", path),
                                    SPECTRUM_START, SPECTRUM_STOP, SPECTRUM_STEP)
    result = two_tone_im3(frequency, amplitude, f1, f2)

    # one header for both files, read before either is written
    header = provenance("spectrum", parameters).rstrip()
    summary = [header,
               f"# two tones at 1.0 and 1.2 MHz, gain code 4, servo running, no input offset",
               f"# rectangular FFT of {SPECTRUM_START * 1e6:g} to {SPECTRUM_STOP * 1e6:g} us, "
               f"{1 / (SPECTRUM_STOP - SPECTRUM_START) / 1e3:g} kHz bins",
               f"tone1_vppd = {2 * result['a1']:.4f}",
               f"tone2_vppd = {2 * result['a2']:.4f}",
               f"im3_dbc = {result['im3_dbc']:.2f}"]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(f"{out}.txt").write_text("\n".join(summary) + "\n")

    reference = result["a1"]
    rows = [header, "frequency_hz,level_dbc"]
    for hz, level in zip(frequency, amplitude):
        if 0 < hz <= SPECTRUM_TOP_HZ:
            rows.append(f"{hz:.0f},{20 * math.log10(max(level, 1e-30) / reference):.2f}")
    Path(f"{out}.csv").write_text("\n".join(rows) + "\n")
    print("\n".join(summary))
    return 0


# ----------------------------------------------------------------------------
# Stored parameter set
# ----------------------------------------------------------------------------

def store_parameters(log, out):
    text = Path(log).read_text() if Path(log).is_file() else ""
    names = PRINTED + ["dac_step_mv", "injection_cm_v", "noise_dac_code", "noise_1mhz_nv",
                       "formula_hp_khz", "model_hp_khz", "transistor_hp_khz", "hp_error_pct"]
    values = figures(text, names)
    corner = Path(log).parent.name
    lines = [f"# printed by `signoff sim signoff/mastertrim.toml model --corner {corner}` at commit {revision()}",
             f"# stored by `make model-parameters` from {log}"]
    width = max(len(name) for name in names)
    lines += [f"{name:<{width}} = {values[name]:.6g}" for name in names]
    Path(out).write_text("\n".join(lines) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="long runs of the channel model")
    parser.add_argument("run", choices=["settling", "spectrum", "parameters"])
    parser.add_argument("source", help="parameter set, or the model testbench log for 'parameters'")
    parser.add_argument("out", help="result path without its extension, or the parameter set to write")
    args = parser.parse_args(argv)
    try:
        if args.run == "settling":
            return settling(args.source, args.out)
        if args.run == "spectrum":
            return long_spectrum(args.source, args.out)
        return store_parameters(args.source, args.out)
    except (ngspice.SimulationError, FitError, WaveformError, TransientError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
