# ----------------------------------------------------------------------------
# waveform.py            read ngspice wrdata files
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the header names, the first
    column being the scale (time or frequency).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data under the header")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    data = np.array(rows)
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: scale column is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name, path="waveform"):
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise WaveformError(f"{path}: no column {name} (has {', '.join(waves)})")
