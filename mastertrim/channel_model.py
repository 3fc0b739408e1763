# ----------------------------------------------------------------------------
# channel_model.py       parameters and decks of the Verilog-A channel model
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

from .modelfit import FitError, figures

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "mt_channel.osdi"

# model parameter, printed name, scale of the printed unit
PARAMETERS = [
    ("gain0",         "gain_g0",          1.0),
    ("gain1",         "gain_g1",          1.0),
    ("gain2",         "gain_g2",          1.0),
    ("gain3",         "gain_g3",          1.0),
    ("gain4",         "gain_g4",          1.0),
    ("pole1_hz",      "pole1_mhz",        1e6),
    ("pole2_hz",      "pole2_mhz",        1e6),
    ("injection",     "injection_ratio",  1.0),
    ("res_int",       "res_int_mohm",     1e6),
    ("cap_int",       "cap_int_pf",       1e-12),
    ("res_filter",    "res_filter_mohm",  1e6),
    ("cap_filter",    "cap_filter_pf",    1e-12),
    ("offset",        "offset_mv",        1e-3),
    ("noise_white",   "noise_white_nv",   1e-9),
    ("noise_flicker", "noise_flicker_uv", 1e-6),
    ("cubic",         "cubic_per_v2",     1.0),
    ("out_cm",        "out_cm_v",         1.0),
]

PRINTED = [printed for _, printed, _ in PARAMETERS]


def osdi():
    """The compiled model, which must be newer than its source."""
    source = ROOT / "model" / "mt_channel.va"
    if not OSDI.is_file():
        raise FitError(f"{OSDI} is missing (make model)")
    if OSDI.stat().st_mtime < source.stat().st_mtime:
        raise FitError(f"{OSDI} is older than {source} (make model)")
    return OSDI


def model_card(printed, name="channel"):
    """A .model line from printed parameter values."""
    values = [f"{model}={printed[shown] * scale:.6g}" for model, shown, scale in PARAMETERS]
    lines = [f".model {name} mt_channel"]
    for start in range(0, len(values), 4):
        lines.append("+ " + " ".join(values[start:start + 4]))
    return "\n".join(lines)


def read_parameters(path):
    """Printed parameters from a stored parameter set ('#' lines are comments)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no parameter set")
    text = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("#"))
    return figures(text, PRINTED + ["dac_step_mv"])


def formula_hp_hz(printed, code=4):
    """A*k/(2*pi*R*C) at one gain code."""
    return (printed[f"gain_g{code}"] * printed["injection_ratio"]
            / (2 * math.pi * printed["res_int_mohm"] * 1e6 * printed["cap_int_pf"] * 1e-12))


AC_SOURCES = """vsp srcp 0 dc 0.9 ac 0.5
vsn srcn 0 dc 0.9 ac 0.5 180"""


def channel_deck(title, printed, sources, body, control):
    """A deck of the model between the testbench source and load."""
    return f"""{title}

{sources}
rsp srcp inp 500
rsn srcn inn 500
cip inp 0 2p
cin inn 0 2p
clp outp 0 2p
cln outn 0 2p

nchan inp inn outp outn gain rst trim 0 channel
{model_card(printed)}

{body}

.control
pre_osdi {osdi()}
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc

.end
"""
