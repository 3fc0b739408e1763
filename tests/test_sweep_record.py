# ----------------------------------------------------------------------------
# test_sweep_record.py   figures and supply slopes of tools/sweep_record.py
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from sweep_record import RecordError, point_value, run_figures, supply_slopes  # noqa: E402


def write_run(folder, run_log, post_log=None):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def test_figures_from_deck_and_post(tmp_path):
    folder = write_run(tmp_path / "tt", "out_cm_v = 1.0312\nlevel    =  4.6e-09\n"
                       "tone_vppd = 0.4\n", "tone_vppd = 0.3999\nim3_dbc = -51.46\n")
    figures = run_figures(folder)
    assert figures["out_cm_v"] == [1.0312]
    assert figures["tone_vppd"] == [0.4, 0.3999]
    assert figures["im3_dbc"] == [-51.46]
    assert "level" not in figures


def test_garbled_figure_fails(tmp_path):
    folder = write_run(tmp_path / "tt", "out_cm_v = 1.03x\n")
    with pytest.raises(RecordError):
        run_figures(folder)


def test_missing_run_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(RecordError):
        run_figures(tmp_path / "tt")


# ----------------------------------------------------------------------------
# Supply slopes
# ----------------------------------------------------------------------------

def test_point_value_from_folder_name():
    label = "ff_temp_-40.0_vcm_in_0.95_vdd_1.62_vos_in_mv_-25.0"
    assert point_value(label, "vdd") == 1.62
    assert point_value(label, "temp") == -40.0
    assert point_value(label, "vos_in_mv") == -25.0
    with pytest.raises(RecordError):
        point_value("tt", "vdd")


@pytest.mark.parametrize("order", [1, -1])
def test_slope_per_volt_in_either_order(order):
    rows = [("ff_temp_85.0_vdd_1.62", {"out_cm_v": [0.80]}),
            ("ff_temp_85.0_vdd_1.98", {"out_cm_v": [1.10]}),
            ("ff_temp_-40.0_vdd_1.98", {"out_cm_v": [1.30]}),
            ("ff_temp_-40.0_vdd_1.62", {"out_cm_v": [0.94]})][::order]
    slopes = dict(supply_slopes(rows, "out_cm_v"))
    assert slopes["ff_temp_85.0"] == pytest.approx(0.3 / 0.36)
    assert slopes["ff_temp_-40.0"] == pytest.approx(1.0)


def test_slope_needs_two_supplies():
    rows = [("tt_temp_27.0_vdd_1.62", {"out_cm_v": [0.80]})]
    with pytest.raises(RecordError):
        supply_slopes(rows, "out_cm_v")
