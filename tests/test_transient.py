# ----------------------------------------------------------------------------
# test_transient.py      settling and long-spectrum figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from mastertrim.transient import TransientError, settle_time, spectrum, two_tone_im3, value_at


def uneven_time(stop, step, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_known():
    time = uneven_time(2e-3, 1e-7)
    tau = 60e-6
    values = np.where(time < 1e-4, 0.0, 0.1 * np.exp(-(time - 1e-4) / tau))
    assert settle_time(time, values, 1e-4, 1e-3) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert settle_time(time, -values, 1e-4, 1e-3) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 1e-3, 10001)
    values = 0.1 * np.exp(-time / 20e-6) + 0.002 * (abs(time - 5e-4) < 1e-5)
    assert settle_time(time, values, 0.0, 1e-3) == pytest.approx(5.1e-4, abs=2e-7)


def test_settle_time_never():
    time = np.linspace(0, 1e-3, 101)
    assert settle_time(time, np.full_like(time, 0.01), 0.0, 1e-3) is None


def test_value_at_and_bad_input():
    time = np.linspace(0, 1e-3, 101)
    assert value_at(time, 2 * time, 5.5e-4) == pytest.approx(1.1e-3)
    with pytest.raises(TransientError):
        value_at(time, 2 * time, 2e-3)
    with pytest.raises(TransientError):
        value_at(time[::-1], time, 5e-4)
    with pytest.raises(TransientError):
        settle_time(time, np.full(50, 0.0), 0.0, 1e-3)


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------

def tones(time, a_low, a_high):
    w = 2 * math.pi
    return (0.9 + 0.2 * np.sin(w * 1.0e6 * time) + 0.1 * np.sin(w * 1.2e6 * time + 1.0)
            + a_low * np.sin(w * 0.8e6 * time + 0.5) + a_high * np.sin(w * 1.4e6 * time + 2.0))


def test_two_tone_im3_known():
    time = uneven_time(300e-6, 2e-9)
    frequency, amplitude = spectrum(time, tones(time, 0.002, 0.0005), 100e-6, 300e-6, 10e-9)
    result = two_tone_im3(frequency, amplitude, 1.0e6, 1.2e6)
    assert result["a1"] == pytest.approx(0.2, rel=1e-3)
    assert result["a2"] == pytest.approx(0.1, rel=1e-3)
    assert result["im3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_two_tone_im3_upper_product_worse():
    time = uneven_time(300e-6, 2e-9)
    frequency, amplitude = spectrum(time, tones(time, 0.0002, 0.001), 100e-6, 300e-6, 10e-9)
    assert two_tone_im3(frequency, amplitude, 1.0e6, 1.2e6)["im3_dbc"] == pytest.approx(-40.0, abs=0.05)


def test_two_tone_im3_off_bin_fails():
    time = uneven_time(300e-6, 2e-9)
    frequency, amplitude = spectrum(time, tones(time, 0.002, 0.0), 100e-6, 300e-6, 10e-9)
    with pytest.raises(TransientError):
        two_tone_im3(frequency, amplitude, 1.0e6, 1.2013e6)
    with pytest.raises(TransientError):
        two_tone_im3(frequency, amplitude, 1.2e6, 1.0e6)


def test_spectrum_window_outside_fails():
    time = uneven_time(100e-6, 2e-9)
    with pytest.raises(TransientError):
        spectrum(time, tones(time, 0, 0), 100e-6, 300e-6, 10e-9)
