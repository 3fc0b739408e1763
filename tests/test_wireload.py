# ----------------------------------------------------------------------------
# test_wireload.py       estimated wire loads of the simulation netlists
# ----------------------------------------------------------------------------

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("wireload", ROOT / "tools/wireload.py")
wireload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wireload)


def capacitors(text):
    return {match[0]: float(match[1]) for match in re.findall(r"^Cwire\d+ (\S+) vss (\S+)$", text, re.M)}


# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

def test_each_net_gets_its_terminals():
    text = wireload.add_wire_loads((ROOT / "tests/cases/wireload_cell.spice").read_text())
    loads = capacitors(text)
    assert loads["y"] == pytest.approx(2.5e-15)
    assert loads["a"] == pytest.approx(2.0e-15)
    assert loads["mid"] == pytest.approx(1.5e-15)
    assert "vss" not in loads
    assert text.index("Cwire") < text.index(".ends")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError):
        wireload.add_wire_loads("XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 W=1\n.end\n")


# ----------------------------------------------------------------------------
# SPICE levels
# ----------------------------------------------------------------------------

def test_level_gets_a_leg_per_extra_pin():
    text = wireload.add_wire_loads((ROOT / "tests/cases/wireload_level.spice").read_text(), level=True)
    loads = capacitors(text)
    assert loads["mid"] == pytest.approx(30e-15)
    assert loads["y"] == pytest.approx(10e-15)
    assert set(loads) == {"mid", "y"}
    assert text.index("Cwire") < text.index(".ends")


def test_channel_core_level_loads_the_joined_outputs():
    text = wireload.add_wire_loads((ROOT / "spice/mt_channel_core.spice").read_text(), level=True)
    loads = capacitors(text)
    assert loads["outp"] == loads["outn"] > 10e-15
    assert loads["vbn"] >= 10e-15
    assert "vdd" not in loads


@pytest.mark.parametrize("case", ["wireload_level_garbled.spice", "wireload_level_unended.spice"])
def test_garbled_level_fails(case):
    with pytest.raises(ValueError):
        wireload.add_wire_loads((ROOT / "tests/cases" / case).read_text(), level=True)


def test_command_line_fails_on_garbled_level(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/wireload.py"), "--level",
                             str(ROOT / "tests/cases/wireload_level_garbled.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "level" in result.stderr
