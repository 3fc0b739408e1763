# ----------------------------------------------------------------------------
# test_measure.py        tone, gain and IM3 measurements
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from mastertrim import post
from mastertrim.spectrum import (SpectrumError, intercept_dbm, power_dbm, tone_amplitude,
                                 two_tone)
from mastertrim.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 1.5e-9, int(stop / 1e-9) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

def test_tone_amplitude_known():
    time = uneven_time(8e-6)
    values = 0.9 + 0.1 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 0.01 * np.sin(2 * math.pi * 2e6 * time)
    assert tone_amplitude(time, values, 1e6, 4e-6, 8e-6) == pytest.approx(0.1, rel=1e-3)


def test_window_outside_run_fails():
    time = uneven_time(5e-6)
    with pytest.raises(SpectrumError):
        tone_amplitude(time, np.sin(time), 1e6, 4e-6, 8e-6)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def two_tone_signal(a_low, a_high, time):
    w = 2 * math.pi
    return (0.2 * np.sin(w * 1.0e6 * time) + 0.1 * np.sin(w * 1.2e6 * time + 1.0)
            + a_low * np.sin(w * 0.8e6 * time + 0.5) + a_high * np.sin(w * 1.4e6 * time + 2.0))


@pytest.mark.parametrize("a_low, a_high, expected", [
    (0.2 * 10 ** (-50 / 20), 0.1 * 10 ** (-60 / 20), -50.0),
    (0.2 * 10 ** (-60 / 20), 0.1 * 10 ** (-50 / 20), -50.0),
])
def test_two_tone_takes_worse_product(a_low, a_high, expected):
    time = uneven_time(15e-6)
    result = two_tone(time, two_tone_signal(a_low, a_high, time), 1.0e6, 1.2e6, 5e-6, 15e-6)
    assert result["a1"] == pytest.approx(0.2, rel=1e-3)
    assert result["a2"] == pytest.approx(0.1, rel=1e-3)
    assert result["im3_dbc"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("a_diff, a_sum, expected", [
    (math.sqrt(0.02) * 10 ** (-40 / 20), math.sqrt(0.02) * 10 ** (-55 / 20), -40.0),
    (math.sqrt(0.02) * 10 ** (-55 / 20), math.sqrt(0.02) * 10 ** (-40 / 20), -40.0),
])
def test_two_tone_takes_worse_second_order(a_diff, a_sum, expected):
    time = uneven_time(15e-6)
    w = 2 * math.pi
    values = (two_tone_signal(0, 0, time) + a_diff * np.sin(w * 0.2e6 * time + 0.7)
              + a_sum * np.cos(w * 2.2e6 * time))
    result = two_tone(time, values, 1.0e6, 1.2e6, 5e-6, 15e-6)
    assert result["im2_dbc"] == pytest.approx(expected, abs=0.05)
    assert result["im3_dbc"] < -100


def test_power_and_intercept():
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert power_dbm(0.1, resistance=500) == pytest.approx(-20.0, abs=1e-9)
    assert intercept_dbm(-20.0, -46.0, 2) == pytest.approx(26.0)
    assert intercept_dbm(-20.0, -50.0, 3) == pytest.approx(5.0)
    with pytest.raises(SpectrumError):
        power_dbm(0.0)
    with pytest.raises(SpectrumError):
        intercept_dbm(-20.0, -46.0, 1)


def test_two_tone_needs_ordered_tones():
    time = uneven_time(15e-6)
    with pytest.raises(SpectrumError):
        two_tone(time, np.sin(time), 1.2e6, 1.0e6, 5e-6, 15e-6)


# ----------------------------------------------------------------------------
# Testbench post-processing
# ----------------------------------------------------------------------------

def write_tone_runs(folder, gains_db):
    time = uneven_time(8e-6)
    source = 0.01 * np.sin(2 * math.pi * 1e6 * time)
    for code, gain in enumerate(gains_db):
        out = 10 ** (gain / 20) * 0.01 * np.sin(2 * math.pi * 1e6 * time + 0.2)
        write_wrdata(folder / f"tone_g{code}.txt", {"time": time, "vout": out, "vsrc": source})


def test_tone_gain_and_worst_error(tmp_path):
    write_tone_runs(tmp_path, [0.2, 4.0, 8.0, 11.3, 16.1])
    figures = post.tone_figures(tmp_path)
    assert figures["gain_g3_db"] == pytest.approx(11.3, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.7, abs=0.01)


def test_tone_worst_error_either_sign(tmp_path):
    write_tone_runs(tmp_path, [-0.9, 4.0, 8.0, 12.0, 16.4])
    assert post.tone_figures(tmp_path)["gain_error_db"] == pytest.approx(0.9, abs=0.01)


def test_tone_missing_run_fails(tmp_path, capsys):
    write_tone_runs(tmp_path, [0, 4, 8, 12, 16])
    (tmp_path / "tone_g2.txt").unlink()
    assert post.main(["tone", "--dir", str(tmp_path)]) == 1
    assert "tone_g2.txt" in capsys.readouterr().err


def test_garbled_waveform_fails(tmp_path, capsys):
    write_tone_runs(tmp_path, [0, 4, 8, 12, 16])
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "tone_g0.txt")
    assert post.main(["tone", "--dir", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_short_columns_fail():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "short_row_wrdata.txt")


def test_im3_prints_levels(tmp_path, capsys):
    time = uneven_time(15e-6)
    w = 2 * math.pi
    # 20 mVpk a tone at the input is -23.98 dBm in 50 Ohm
    vin = 0.02 * np.sin(w * 1.0e6 * time) + 0.02 * np.sin(w * 1.2e6 * time)
    vout = two_tone_signal(2e-4, 1e-4, time) + math.sqrt(0.02) * 1e-2 * np.sin(w * 0.2e6 * time)
    write_wrdata(tmp_path / "im3.txt", {"time": time, "vout": vout, "vin": vin})
    assert post.main(["im3", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[0].startswith("im3_dbc = -")
    assert lines[1] == "tone_vppd = 0.4000"
    assert lines[2] == "tone_vppd = 0.2000"
    name, value = lines[3].split(" = ")
    assert name == "im2_dbc" and float(value) == pytest.approx(-40.0, abs=0.01)
    name, value = lines[4].split(" = ")
    assert name == "iip2_dbm" and float(value) == pytest.approx(-23.98 + 40.0, abs=0.01)


def test_im3_without_input_fails(tmp_path, capsys):
    time = uneven_time(15e-6)
    write_wrdata(tmp_path / "im3.txt", {"time": time, "vout": two_tone_signal(2e-4, 1e-4, time)})
    assert post.main(["im3", "--dir", str(tmp_path)]) == 1
    assert "no column vin" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Noise contributors
# ----------------------------------------------------------------------------

def write_noise(path, frequency=1e6):
    # output-referred densities with a gain of 4 from input to output
    columns = {
        "frequency": [frequency],
        "inoise_spectrum": [2e-9],
        "onoise_spectrum": [8e-9],
        "onoise.m.xchan.xcore.xvga.xmtp.msky130_fd_pr__nfet_01v8": [6e-9],
        "onoise.m.xchan.xcore.xvga.xmtp.msky130_fd_pr__nfet_01v8.id": [5.9e-9],
        "onoise_r.xchan.xcore.xdac.xr1.x0.rbody": [4e-9],
        "onoise_r.xchan.xcore.xdac.xr1.x0.rbody_thermal": [4e-9],
        "onoise_r.xchan.xcore.xvga.xrlp.x0.rbody": [8e-9],
    }
    write_wrdata(path, {name: np.array(values) for name, values in columns.items()})


def test_noise_contributors_ranked_and_input_referred(tmp_path):
    write_noise(tmp_path / "noise.txt")
    ranked = post.noise_contributors(tmp_path)
    assert [name for name, _ in ranked] == [
        "r.xchan.xcore.xvga.xrlp.x0.rbody",
        "m.xchan.xcore.xvga.xmtp.msky130_fd_pr__nfet_01v8",
        "r.xchan.xcore.xdac.xr1.x0.rbody",
    ]
    assert ranked[0][1] == pytest.approx(2e-9)
    assert ranked[2][1] == pytest.approx(1e-9)


def test_noise_blocks_printed(tmp_path, capsys):
    write_noise(tmp_path / "noise.txt")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    first = capsys.readouterr().out.splitlines()[0]
    assert first.startswith("noise at 1 MHz from block xvga: 2.500 nV/rtHz")


def test_noise_without_1mhz_fails(tmp_path):
    write_noise(tmp_path / "noise.txt", frequency=2e6)
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
