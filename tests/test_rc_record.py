# ----------------------------------------------------------------------------
# test_rc_record.py      netlist, configuration and table of rc_record.py
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from rc_record import (RecordError, collect, judge, kit_heads, rc_config, rename_subckt,  # noqa: E402
                       run_folder, subckt_ports, table)

CASES = Path(__file__).resolve().parent / "cases"


def figures(**values):
    base = {f"gain_g{code}_db": 4.0 * code for code in range(5)}
    base.update(vn_1mhz_nv=6.77, out_offset_mv=0.0, idd_ua=545.6, out_cm_v=1.03)
    base.update(values)
    return base


# ----------------------------------------------------------------------------
# Netlist of the resistance extraction
# ----------------------------------------------------------------------------

def test_ports_with_continuation():
    text = (CASES / "rc_record_extracted.spice").read_text()
    assert subckt_ports(text, "cell_rc") == ["vdd", "out", "vss", "in"]


def test_subckt_renamed_in_schematic_order():
    ports = subckt_ports((CASES / "rc_record_schematic.spice").read_text(), "cell")
    assert ports == ["vdd", "vss", "in", "out"]
    text, resistors = rename_subckt((CASES / "rc_record_extracted.spice").read_text(),
                                    "cell_rc", "cell", ports)
    assert resistors == 3
    assert ".subckt cell vdd vss in out" in text.splitlines()
    assert "cell_rc" not in text.split("\n", 2)[2]
    assert "+ vss in" not in text


def test_missing_port_fails():
    text = (CASES / "rc_record_extracted.spice").read_text()
    with pytest.raises(RecordError, match="missing"):
        rename_subckt(text, "cell_rc", "cell", ["vdd", "vss", "in", "out", "bias"])


def test_netlist_without_resistance_fails():
    text = (CASES / "rc_record_extracted.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("R"))
    with pytest.raises(RecordError, match="no wire resistance"):
        rename_subckt(text, "cell_rc", "cell", ["vdd", "vss", "in", "out"])


def test_missing_subckt_fails():
    with pytest.raises(RecordError):
        subckt_ports("* empty\n", "cell")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_extracted_set_on_the_drawn_cell_only():
    text = rc_config((CASES / "rc_record_base.toml").read_text(), {"cell": "build/rc_record/cell.spice"})
    cells = {cell["name"]: cell for cell in tomllib.loads(text)["cell"]}
    assert cells["cell"]["extracted"] == "build/rc_record/cell.spice"
    assert cells["cell"]["parasitics"] == "c"
    assert "extracted" not in cells["other"]


def test_drawn_block_without_layout_fails():
    with pytest.raises(RecordError, match="no \\[\\[cell\\]\\] with a layout for other"):
        rc_config((CASES / "rc_record_base.toml").read_text(), {"other": "x.spice"})


def test_garbled_configuration_fails():
    text = (CASES / "rc_record_base.toml").read_text().replace('name       = "cell"', 'name = cell"')
    with pytest.raises(RecordError):
        rc_config(text, {"cell": "x.spice"})


# ----------------------------------------------------------------------------
# Runs and verdicts
# ----------------------------------------------------------------------------

def write_run(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)
    return folder


def test_figures_of_both_runs(tmp_path):
    tone = write_run(tmp_path / "tone" / "spec" / "tone" / "tt",
                     "".join(f"gain_g{code}_db = {4.0 * code + 0.01}\n" for code in range(5))
                     + "idd_ua = 545.6\nout_offset_mv = -0.042\nout_cm_v = 1.031\n")
    noise = write_run(tmp_path / "noise" / "spec" / "noise" / "ss_temp_85.0", "vn_1mhz_nv = 6.77\n")
    assert run_folder(tmp_path / "tone") == tone
    result = collect({"tone_tt": tone, "noise_ss_85": noise})
    assert result["gain_g4_db"] == pytest.approx(16.01)
    assert result["out_offset_mv"] == pytest.approx(-0.042)
    assert result["vn_1mhz_nv"] == pytest.approx(6.77)


def test_missing_figure_fails(tmp_path):
    tone = write_run(tmp_path / "tone", "gain_g0_db = 0.1\n")
    noise = write_run(tmp_path / "noise", "vn_1mhz_nv = 6.77\n")
    with pytest.raises(RecordError, match="gain_g1_db"):
        collect({"tone_tt": tone, "noise_ss_85": noise})


def test_garbled_figure_fails(tmp_path):
    tone = write_run(tmp_path / "tone", "gain_g0_db = 0.1dB\n")
    noise = write_run(tmp_path / "noise", "vn_1mhz_nv = 6.77\n")
    with pytest.raises(RecordError):
        collect({"tone_tt": tone, "noise_ss_85": noise})


def test_no_run_or_two_runs_fail(tmp_path):
    with pytest.raises(RecordError):
        run_folder(tmp_path)
    write_run(tmp_path / "spec" / "tone" / "tt", "")
    write_run(tmp_path / "spec" / "tone" / "ss", "")
    with pytest.raises(RecordError):
        run_folder(tmp_path)


def test_review_figures_miss():
    c_only = figures(gain_g4_db=15.83, vn_1mhz_nv=6.77, out_offset_mv=0.0)
    with_r = figures(gain_g4_db=14.65, vn_1mhz_nv=8.35, out_offset_mv=1.16)
    rows, missed = judge(c_only, with_r)
    by_name = {row[0]: row for row in rows}
    assert by_name["gain, code 4 (dB)"][3] == pytest.approx(-1.18)
    assert by_name["gain, code 4 (dB)"][5] == "missed"
    assert by_name["gain, code 0 (dB)"][5] == "met"
    assert set(missed) == {"gain, code 4", "noise at 1 MHz, ss, 85 C", "systematic output offset"}


def test_limits_in_both_directions():
    for step, verdict in ((0.09, "met"), (-0.09, "met"), (0.11, "missed"), (-0.11, "missed")):
        rows, missed = judge(figures(), figures(gain_g2_db=8.0 + step))
        assert rows[2][5] == verdict
    for offset, verdict in ((0.15, "met"), (-0.15, "met"), (0.25, "missed"), (-0.25, "missed")):
        rows, missed = judge(figures(), figures(out_offset_mv=offset))
        assert rows[6][5] == verdict
    rows, missed = judge(figures(vn_1mhz_nv=6.85), figures(vn_1mhz_nv=6.7))
    assert rows[5][3] == pytest.approx(-0.15)
    assert rows[5][5] == "met"
    rows, missed = judge(figures(vn_1mhz_nv=6.7), figures(vn_1mhz_nv=6.95))
    assert rows[5][3] == pytest.approx(0.25)
    assert rows[5][5] == "missed"


# ----------------------------------------------------------------------------
# Resistor heads as the kit models them
# ----------------------------------------------------------------------------

def test_head_contacts_only_set_to_a_milliohm():
    text = (CASES / "rc_record_extracted.spice").read_text()
    lines = kit_heads(text).splitlines()
    assert "R0 out out.t0 0.001" in lines
    assert "R2 vdd vdd.t1 0.001" in lines
    assert "R1 out out.t1 0.5" in lines


def test_head_with_two_contact_resistors_fails():
    text = (CASES / "rc_record_extracted.spice").read_text().replace("R1 out out.t1 0.5", "R1 out.t0 out.t1 0.5")
    with pytest.raises(RecordError, match="exactly one"):
        kit_heads(text)


def test_netlist_without_poly_resistor_unchanged():
    text = "\n".join(line for line in (CASES / "rc_record_extracted.spice").read_text().splitlines()
                     if "res_high_po" not in line) + "\n"
    assert kit_heads(text) == text


def test_table_with_heads_columns():
    rows, missed = judge(figures(), figures(gain_g4_db=15.85))
    heads_rows, heads_missed = judge(figures(), figures(gain_g4_db=15.95))
    lines = table(rows, heads_rows)
    code_4 = [line for line in lines if line.startswith("gain, code 4")][0].split()
    assert code_4[-7:-2] == ["missed", "15.9500", "-0.0500", "met", "|diff|"]
    assert missed == ["gain, code 4"] and heads_missed == []
