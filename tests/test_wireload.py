# ----------------------------------------------------------------------------
# test_wireload.py       estimated wire loads of the simulation netlists
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("wireload", ROOT / "tools/wireload.py")
wireload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wireload)


def capacitors(text):
    return {match[0]: float(match[1]) for match in re.findall(r"^Cwire\d+ (\S+) vss (\S+)$", text, re.M)}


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
