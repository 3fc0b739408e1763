# ----------------------------------------------------------------------------
# test_ctrl.py           mt_ctrl in Icarus
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, sources):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                            text=True, timeout=120)
    found = re.findall(r"^failures = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0]), result.stdout


def test_trim_and_gain_changes(tmp_path):
    failures, log = run_bench(tmp_path, [ROOT / "rtl/mt_ctrl.sv", ROOT / "tests/ctrl/mt_ctrl_tb.sv"])
    assert failures == 0, log
