# ----------------------------------------------------------------------------
# test_icarus.py         runner of the Icarus benches of mt_ctrl
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_icarus", ROOT / "tools/run_icarus.py")
run_icarus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_icarus)

NAMES = ("failures", "cases")


def run(tmp_path, testbench):
    return subprocess.run([sys.executable, str(ROOT / "tools/run_icarus.py"), "sar_bench",
                           "--testbench", str(ROOT / "tests/cases" / testbench), "--out", str(tmp_path)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_counts_are_read():
    log = "FAIL at 3.000 ns: strobe 1 lasted 0.002 ns\nfailures = 1\ncases = 253\n"
    assert run_icarus.read_counts(log, NAMES) == {"failures": 1, "cases": 253}


@pytest.mark.parametrize("log", [
    "failures = 0\n",
    "cases = 4\n",
    "failures = 0\ncases = 0\n",
    "failures = 0\nfailures = 0\ncases = 4\n",
    "failures = x\ncases = 4\n",
])
def test_broken_counts_fail(log):
    with pytest.raises(ValueError):
        run_icarus.read_counts(log, NAMES)


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("testbench", ["sar_zero_cases.sv", "sar_no_count.sv", "sar_fatal.sv"])
def test_broken_bench_gives_no_figure(tmp_path, testbench):
    result = run(tmp_path, testbench)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_bench_fails(tmp_path):
    result = run(tmp_path, "nothing_here.sv")
    assert result.returncode != 0
    assert "failures =" not in result.stdout
