# ----------------------------------------------------------------------------
# post.py                figures from the tone and im3 testbench waveforms
# ----------------------------------------------------------------------------

import argparse
import math

import numpy as np
import os
import sys
from pathlib import Path

from .spectrum import (SpectrumError, compression_point, intercept_dbm, power_dbm, tone_amplitude,
                       tone_pair, two_tone)
from .waveform import WaveformError, column, read_wrdata

GAIN_CODES = 5
STEP_DB = 4.0

TONE_HZ = 1.0e6
TONE_WINDOW = (4e-6, 8e-6)

NOISE_HZ = 1.0e6

IM3_F1 = 1.0e6
IM3_F2 = 1.2e6
IM3_WINDOW = (5e-6, 15e-6)

COMPRESSION_WINDOW = (2e-6, 6e-6)


def tone_figures(folder):
    """Gain of each gain code from tone_gN.txt, and the largest error."""
    figures = {}
    errors = []
    for code in range(GAIN_CODES):
        path = Path(folder) / f"tone_g{code}.txt"
        waves = read_wrdata(path)
        time = column(waves, "time", path)
        out = tone_amplitude(time, column(waves, "vout", path), TONE_HZ, *TONE_WINDOW)
        source = tone_amplitude(time, column(waves, "vsrc", path), TONE_HZ, *TONE_WINDOW)
        if source <= 0 or out <= 0:
            raise SpectrumError(f"{path}: no tone")
        gain = 20 * math.log10(out / source)
        figures[f"gain_g{code}_db"] = gain
        errors.append(abs(gain - STEP_DB * code))
    figures["gain_error_db"] = max(errors)
    return figures


def im3_figures(folder, name="im3.txt"):
    """IM3, the output level of each tone, IM2 and IIP2 from im3.txt.

    IIP2 is referred to 50 Ohm at the differential input pins.
    """
    path = Path(folder) / name
    waves = read_wrdata(path)
    time = column(waves, "time", path)
    result = two_tone(time, column(waves, "vout", path), IM3_F1, IM3_F2, *IM3_WINDOW)
    inputs = tone_pair(time, column(waves, "vin", path), IM3_F1, IM3_F2, *IM3_WINDOW)
    input_dbm = power_dbm(math.sqrt(inputs[0] * inputs[1]))
    return [("im3_dbc", result["im3_dbc"]),
            ("tone_vppd", 2 * result["a1"]),
            ("tone_vppd", 2 * result["a2"]),
            ("im2_dbc", result["im2_dbc"]),
            ("iip2_dbm", intercept_dbm(input_dbm, result["im2_dbc"], 2))]


def gain_code_figures(folder):
    """IM3 at 400 mVppd a tone and the 1 dB compression point of each gain code.

    The compression point is given as the differential output amplitude and
    as the input power in 50 Ohm.
    """
    items = []
    for code in range(GAIN_CODES):
        for name, value in im3_figures(folder, f"im3_g{code}.txt"):
            items.append((name.replace("_", f"_g{code}_", 1), value))
        paths = sorted(Path(folder).glob(f"compression_g{code}_*.txt"),
                       key=lambda path: int(path.stem.rsplit("_", 1)[1]))
        inputs, outputs = [], []
        for path in paths:
            waves = read_wrdata(path)
            time = column(waves, "time", path)
            outputs.append(tone_amplitude(time, column(waves, "vout", path), TONE_HZ, *COMPRESSION_WINDOW))
            inputs.append(tone_amplitude(time, column(waves, "vin", path), TONE_HZ, *COMPRESSION_WINDOW))
        if not paths:
            raise WaveformError(f"{folder}: no compression runs of gain code {code}")
        level_in, level_out = compression_point(inputs, outputs)
        items += [(f"p1db_g{code}_vpk", level_out), (f"ip1db_g{code}_dbm", power_dbm(level_in))]
    return items


def noise_contributors(folder):
    """Input-referred contributors at 1 MHz from noise.txt, in V/rtHz, largest first."""
    path = Path(folder) / "noise.txt"
    waves = read_wrdata(path)
    frequency = column(waves, "frequency", path)
    at = int(np.argmin(np.abs(frequency - NOISE_HZ)))
    if abs(frequency[at] - NOISE_HZ) > 1e-3 * NOISE_HZ:
        raise WaveformError(f"{path}: no point at 1 MHz")
    gain = column(waves, "onoise_spectrum", path)[at] / column(waves, "inoise_spectrum", path)[at]
    names = [name for name in waves
             if name[:7] in ("onoise_", "onoise.") and name != "onoise_spectrum"]
    if not names:
        raise WaveformError(f"{path}: no contributions (run .noise with a summary count)")
    # a device's total is a name that extends no other name
    present = set(names)
    totals = [name for name in names
              if not any(name[:cut] in present for cut in range(8, len(name)) if name[cut] in "._")]
    ranked = sorted(((waves[name][at] / gain, name[len("onoise_"):]) for name in totals), reverse=True)
    return [(name, density) for density, name in ranked]


def block_of(name):
    """The channel block of a device path such as m.xchan.xcore.xvga.xm1.msky130..."""
    parts = name.split(".")
    if "xcore" in parts and parts.index("xcore") + 1 < len(parts):
        return parts[parts.index("xcore") + 1]
    return "bench"


def noise_report(folder, devices=8):
    """Lines naming the noise at 1 MHz of each block and of the largest devices."""
    everything = noise_contributors(folder)
    total = sum(density ** 2 for _, density in everything)
    blocks = {}
    for name, density in everything:
        blocks[block_of(name)] = blocks.get(block_of(name), 0.0) + density ** 2
    lines = [f"noise at 1 MHz from block {block}: {math.sqrt(power) * 1e9:.3f} nV/rtHz"
             f" ({100 * power / total:.1f} % of the power)"
             for block, power in sorted(blocks.items(), key=lambda item: -item[1])]
    lines += [f"noise at 1 MHz from {name}: {density * 1e9:.3f} nV/rtHz"
              f" ({100 * density ** 2 / total:.1f} % of the power)"
              for name, density in everything[:devices]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from testbench waveforms")
    parser.add_argument("bench", choices=["tone", "im3", "noise", "codes"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        if args.bench == "tone":
            items = list(tone_figures(args.dir).items())
        elif args.bench == "im3":
            items = im3_figures(args.dir)
        elif args.bench == "codes":
            items = gain_code_figures(args.dir)
        else:
            items = []
            print("\n".join(noise_report(args.dir)))
    except (WaveformError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in items:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
