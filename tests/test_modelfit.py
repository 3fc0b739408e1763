# ----------------------------------------------------------------------------
# test_modelfit.py       model parameter fits and the servo corner
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mastertrim.channel_model import PRINTED, formula_hp_hz, model_card, read_parameters
from mastertrim.modelfit import (FitError, cubic_fit, figures, fitted_gain, lower_corner, noise_fit,
                                 two_pole_fit)


def sweep(start, stop, per_decade):
    points = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), points)


def two_pole(frequency, gain, pole1, pole2):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


# ----------------------------------------------------------------------------
# Gain and poles
# ----------------------------------------------------------------------------

def test_two_pole_fit_known():
    frequency = sweep(1e3, 1e9, 20)
    gain, pole1, pole2 = two_pole_fit(frequency, two_pole(frequency, 6.2, 21e6, 105e6))
    assert gain == pytest.approx(6.2, rel=1e-3)
    assert pole1 == pytest.approx(21e6, rel=1e-2)
    assert pole2 == pytest.approx(105e6, rel=1e-2)


def test_two_pole_fit_sorts_poles():
    frequency = sweep(1e3, 1e9, 20)
    _, pole1, pole2 = two_pole_fit(frequency, two_pole(frequency, 2.0, 300e6, 40e6))
    assert pole1 == pytest.approx(40e6, rel=1e-2)
    assert pole2 == pytest.approx(300e6, rel=1e-2)


def test_two_pole_fit_rejects_inverted_gain():
    frequency = sweep(1e3, 1e9, 20)
    with pytest.raises(FitError):
        two_pole_fit(frequency, -two_pole(frequency, 6.2, 21e6, 105e6))


def test_two_pole_fit_needs_a_corner():
    frequency = sweep(1e3, 1e6, 20)
    with pytest.raises(FitError):
        two_pole_fit(frequency, two_pole(frequency, 6.2, 21e6, 105e6))


def test_fitted_gain_through_a_zero():
    frequency = sweep(1e3, 1e9, 20)
    response = two_pole(frequency, 1.0, 23e6, 250e6) * (1 + 1j * frequency / 200e6)
    with pytest.raises(FitError):
        two_pole_fit(frequency, response)
    assert fitted_gain(frequency, response) == pytest.approx(1.0, rel=1e-2)


def test_fitted_gain_known():
    frequency = sweep(1e3, 1e9, 20)
    assert fitted_gain(frequency, two_pole(frequency, 6.2, 21e6, 105e6)) == pytest.approx(6.2, rel=1e-3)
    assert fitted_gain(frequency, two_pole(frequency, 1.55, 21e6, 105e6)) == pytest.approx(1.55, rel=1e-3)


def test_fitted_gain_rejects_garbled():
    frequency = sweep(1e3, 1e9, 20)
    response = two_pole(frequency, 6.2, 21e6, 105e6)
    response[30] = np.inf
    with pytest.raises(FitError):
        fitted_gain(frequency, response)
    with pytest.raises(FitError):
        fitted_gain(frequency, -two_pole(frequency, 6.2, 21e6, 105e6))


def test_two_pole_fit_rejects_garbled():
    frequency = sweep(1e3, 1e9, 20)
    response = two_pole(frequency, 6.2, 21e6, 105e6)
    response[30] = np.nan
    with pytest.raises(FitError):
        two_pole_fit(frequency, response)
    with pytest.raises(FitError):
        two_pole_fit(frequency[::-1], response[::-1])


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_fit_known():
    frequency = sweep(100, 10e6, 10)
    density = np.sqrt((6e-9) ** 2 + (1.2e-6) ** 2 / frequency)
    white, flicker = noise_fit(frequency, density)
    assert white == pytest.approx(6e-9, rel=1e-3)
    assert flicker == pytest.approx(1.2e-6, rel=1e-3)


def test_noise_fit_ignores_excess_below_band():
    frequency = sweep(100, 10e6, 10)
    density = np.sqrt((6.4e-9) ** 2 + (2.2e-6) ** 2 / frequency)
    density[frequency < 1e5] *= 3
    white, flicker = noise_fit(frequency, density)
    assert white == pytest.approx(6.4e-9, rel=1e-3)
    assert flicker == pytest.approx(2.2e-6, rel=1e-3)


def test_noise_fit_needs_points_in_band():
    frequency = sweep(100, 5e4, 10)
    density = np.sqrt((6e-9) ** 2 + (1.2e-6) ** 2 / frequency)
    with pytest.raises(FitError):
        noise_fit(frequency, density)


def test_noise_fit_rejects_zero_density():
    frequency = sweep(100, 10e6, 10)
    with pytest.raises(FitError):
        noise_fit(frequency, np.zeros_like(frequency))


# ----------------------------------------------------------------------------
# Cubic term
# ----------------------------------------------------------------------------

def test_cubic_fit_known():
    vin = np.linspace(-0.07, 0.07, 29)
    output = 6.2 * vin
    gain, cubic = cubic_fit(vin, output - 0.08 * output ** 3 + 0.5)
    assert gain == pytest.approx(6.2, rel=1e-3)
    assert cubic == pytest.approx(0.08, rel=1e-3)


def test_cubic_fit_sign():
    vin = np.linspace(-0.07, 0.07, 29)
    output = 6.2 * vin
    _, cubic = cubic_fit(vin, output + 0.08 * output ** 3)
    assert cubic == pytest.approx(-0.08, rel=1e-3)


def test_cubic_fit_needs_points():
    vin = np.linspace(-0.07, 0.07, 5)
    with pytest.raises(FitError):
        cubic_fit(vin, 6.2 * vin)


# ----------------------------------------------------------------------------
# Servo corner
# ----------------------------------------------------------------------------

def high_pass_db(frequency, corner):
    ratio = frequency / corner
    return 20 * np.log10(6.2 * ratio / np.sqrt(1 + ratio ** 2))


def test_lower_corner_known():
    frequency = sweep(10, 100e6, 40)
    assert lower_corner(frequency, high_pass_db(frequency, 3e3)) == pytest.approx(3e3, rel=5e-3)
    assert lower_corner(frequency, high_pass_db(frequency, 1.5e3)) == pytest.approx(1.5e3, rel=5e-3)


def test_lower_corner_takes_gain_at_1mhz():
    frequency = sweep(10, 100e6, 40)
    gain_db = high_pass_db(frequency, 3e3) - 20 * np.log10(np.sqrt(1 + (frequency / 20e6) ** 2))
    # a bump between 100 and 500 kHz must not move the reference
    bumped = gain_db + 6.0 * (frequency > 1e5) * (frequency < 5e5)
    assert lower_corner(frequency, bumped) == pytest.approx(lower_corner(frequency, gain_db))


def test_lower_corner_fails_without_crossing():
    frequency = sweep(1e4, 100e6, 40)
    with pytest.raises(FitError):
        lower_corner(frequency, high_pass_db(frequency, 3e3))


def test_lower_corner_fails_short_of_1mhz():
    frequency = sweep(10, 1e5, 40)
    with pytest.raises(FitError):
        lower_corner(frequency, high_pass_db(frequency, 3e3))


# ----------------------------------------------------------------------------
# Printed figures and parameter sets
# ----------------------------------------------------------------------------

def test_figures_reads_last_value():
    text = "hp_khz = 2.5\nnoise\nhp_khz = 2.6\nother = x\n"
    assert figures(text, ["hp_khz"]) == {"hp_khz": 2.6}


def test_figures_missing_or_garbled_fails():
    with pytest.raises(FitError):
        figures("bw_mhz = 19\n", ["hp_khz"])
    with pytest.raises(FitError):
        figures("hp_khz = 2.6k\n", ["hp_khz"])
    with pytest.raises(FitError):
        figures("hp_khz = nan\n", ["hp_khz"])


def test_parameter_set_round_trip(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(PRINTED)}
    values["dac_step_mv"] = 6.4
    path = tmp_path / "parameters.txt"
    path.write_text("# made here\n" + "".join(f"{name} = {value}\n" for name, value in values.items()))
    assert read_parameters(path) == values
    card = model_card(values)
    assert "cap_int=1e-11" in card


def test_parameter_set_missing_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gain_g4 = 6.2\n")
    with pytest.raises(FitError):
        read_parameters(path)
    with pytest.raises(FitError):
        read_parameters(tmp_path / "absent.txt")


def test_formula_hp():
    values = {"gain_g4": 6.2, "injection_ratio": 1 / 16, "res_int_mohm": 1.0, "cap_int_pf": 21.0}
    assert formula_hp_hz(values) == pytest.approx(2.9368e3, rel=1e-3)


# ----------------------------------------------------------------------------
# Transfer curve from the up and down ramps of the model bench
# ----------------------------------------------------------------------------

def _ramp_wave(gain, cubic, lag):
    """The bench's input ramp and an output that follows it with a lag."""
    from mastertrim.model_bench import RAMP_DOWN, RAMP_UP
    time = np.linspace(0.0, 60e-6, 60001)
    vin = np.interp(time, [0, 2e-6, RAMP_UP[0], RAMP_UP[1], RAMP_DOWN[0], RAMP_DOWN[1]],
                    [0, -0.07, -0.07, 0.07, 0.07, -0.07])
    late = np.interp(time - lag, time, vin)
    y = gain * late
    return time, vin, y - cubic * y ** 3


def test_ramp_transfer_cancels_the_lag():
    from mastertrim.model_bench import TRANSFER_POINTS, ramp_transfer
    time, vin, vout = _ramp_wave(6.3, 0.086, 8e-9)
    x, y = ramp_transfer(time, vin, vout)
    assert np.allclose(x, TRANSFER_POINTS)
    gain, cubic = cubic_fit(x, y)
    assert gain == pytest.approx(6.3, rel=1e-4)
    assert cubic == pytest.approx(0.086, rel=1e-3)


def test_ramp_transfer_refuses_a_short_ramp():
    from mastertrim.model_bench import ramp_transfer
    time, vin, vout = _ramp_wave(6.3, 0.086, 0.0)
    with pytest.raises(FitError):
        ramp_transfer(time, vin * 0.5, vout)
