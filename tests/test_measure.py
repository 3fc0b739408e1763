# ----------------------------------------------------------------------------
# test_measure.py        tone, gain and IM3 measurements
# ----------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from mastertrim import post
from mastertrim.spectrum import (SpectrumError, compression_point, intercept_dbm, power_dbm,
                                 tone_amplitude, two_tone)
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


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

# y = x - x^3 has a fundamental gain of 1 - 0.75 X^2, 1 dB down at X = 0.38079
CUBIC_1DB = math.sqrt((1 - 10 ** (-1 / 20)) / 0.75)


def cubic_levels(gain=1.0, scale=1.0):
    inputs = [scale * 0.025 * k for k in range(1, 25)]
    outputs = [gain * (x - 0.75 * x ** 3 / scale ** 2) for x in inputs]
    return inputs, outputs


def test_compression_point_of_cubic():
    level_in, level_out = compression_point(*cubic_levels(gain=4.0, scale=0.5))
    assert level_in == pytest.approx(0.5 * CUBIC_1DB, rel=5e-3)
    assert level_out == pytest.approx(4.0 * 0.5 * CUBIC_1DB * 10 ** (-1 / 20), rel=5e-3)


def test_compression_point_any_order():
    inputs, outputs = cubic_levels()
    forward = compression_point(inputs, outputs)
    assert compression_point(inputs[::-1], outputs[::-1]) == pytest.approx(forward)


def test_compression_not_reached_fails():
    inputs, outputs = cubic_levels()
    with pytest.raises(SpectrumError):
        compression_point(inputs[:6], outputs[:6])
    with pytest.raises(SpectrumError):
        compression_point(inputs[:2], outputs[:2])
    with pytest.raises(SpectrumError):
        compression_point([0.0] + inputs[1:], outputs)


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


def write_gain_code_runs(folder, codes=5):
    time = uneven_time(15e-6)
    short = uneven_time(6e-6)
    w = 2 * math.pi
    vin = 0.02 * np.sin(w * 1.0e6 * time) + 0.02 * np.sin(w * 1.2e6 * time)
    for code in range(codes):
        write_wrdata(folder / f"im3_g{code}.txt",
                     {"time": time, "vout": two_tone_signal(2e-4, 1e-4, time), "vin": vin})
        # each code compresses at its own input level
        scale = 0.1 * (code + 1)
        for step, (x, y) in enumerate(zip(*cubic_levels(gain=2.0, scale=scale)), start=1):
            write_wrdata(folder / f"compression_g{code}_{step}.txt",
                         {"time": short, "vout": y * np.sin(w * 1e6 * short),
                          "vin": x * np.sin(w * 1e6 * short)})


def test_gain_codes_print_each_code(tmp_path, capsys):
    write_gain_code_runs(tmp_path)
    assert post.main(["codes", "--dir", str(tmp_path)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    figures = {}
    for name, value in lines:
        figures.setdefault(name, []).append(float(value))
    for code in range(5):
        expected = 2.0 * 0.1 * (code + 1) * CUBIC_1DB * 10 ** (-1 / 20)
        assert figures[f"p1db_g{code}_vpk"][0] == pytest.approx(expected, rel=5e-3)
        assert figures[f"tone_g{code}_vppd"] == pytest.approx([0.4, 0.2], abs=1e-3)
        assert figures[f"im3_g{code}_dbc"][0] < -40


def test_gain_codes_missing_level_fails(tmp_path, capsys):
    write_gain_code_runs(tmp_path)
    for path in tmp_path.glob("compression_g3_*.txt"):
        path.unlink()
    assert post.main(["codes", "--dir", str(tmp_path)]) == 1
    assert "gain code 3" in capsys.readouterr().err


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
