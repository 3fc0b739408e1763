# ----------------------------------------------------------------------------
# test_record.py         figures kept by tools/record.py
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from record import figures  # noqa: E402


def test_echoed_figures_in_order():
    log = "\n".join([
        "dc code at 0 dB = 34, at 16 dB = 51",
        "offset_1us_mv = 3.6293",
        "rst_before          =  4.672139e-09",
        "offset_10us_mv = -31.5",
    ])
    assert figures(log) == [("offset_1us_mv", "3.6293"), ("offset_10us_mv", "-31.5")]


def test_log_without_figures():
    assert figures("error: control nets do not read back\nngspice-45 done\n") == []
    assert figures("") == []
