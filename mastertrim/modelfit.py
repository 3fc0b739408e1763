# ----------------------------------------------------------------------------
# modelfit.py            channel model parameters from block responses
# ----------------------------------------------------------------------------

import math
import re

import numpy as np


class FitError(Exception):
    pass


def _checked(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if len(array) != length:
            raise FitError("columns of unequal length")
        if not np.all(np.isfinite(array)):
            raise FitError("a value is not finite")
    if length < 2 or np.any(np.diff(arrays[0].real) <= 0):
        raise FitError("the sweep is not increasing")
    return arrays


# ----------------------------------------------------------------------------
# Gain and two poles
# ----------------------------------------------------------------------------

def _inverse_fit(frequency, response, low_hz):
    """a, b, c of 1/H = a + jbf - cf^2 (f in MHz), from low_hz to three times
    the -3 dB frequency, where further poles are small."""
    frequency, response = _checked(frequency, response)
    frequency = frequency.real
    band = frequency >= low_hz
    if np.count_nonzero(band) < 4:
        raise FitError(f"fewer than 4 points above {low_hz:g} Hz")
    magnitude = np.abs(response)
    reference = magnitude[band][0]
    below = np.nonzero(band & (magnitude < reference / math.sqrt(2)))[0]
    if len(below) == 0:
        raise FitError("no -3 dB point in the sweep")
    band &= frequency <= 3 * frequency[below[0]]
    if np.count_nonzero(band) < 4:
        raise FitError("fewer than 4 points in the fitted band")

    scaled = frequency[band] / 1e6
    inverse = 1.0 / response[band]
    basis = np.column_stack([np.ones_like(scaled), -scaled ** 2])
    (a, c), *_ = np.linalg.lstsq(basis, inverse.real, rcond=None)
    b = np.sum(scaled * inverse.imag) / np.sum(scaled ** 2)
    if a <= 0:
        raise FitError("the gain is not positive")
    return a, b, c


def fitted_gain(frequency, response, low_hz=1e5):
    """Gain of the two-pole form fitted as in two_pole_fit, whatever its poles.

    At low gain codes the degeneration switches add a zero near the second
    pole, so the fit can find no two real poles while its gain still holds.
    """
    a, _, _ = _inverse_fit(frequency, response, low_hz)
    return 1.0 / a


def two_pole_fit(frequency, response, low_hz=1e5):
    """Gain and poles (Hz, lower first) of A/((1 + jf/f1)(1 + jf/f2)).

    1/H is a + jbf - cf^2 for that form, so the fit is linear.
    """
    a, b, c = _inverse_fit(frequency, response, low_hz)
    total, product = b / a, c / a
    discriminant = total ** 2 - 4 * product
    if total <= 0 or product <= 0 or discriminant < 0:
        raise FitError(f"no two real poles (sum {total:g}, product {product:g} per MHz)")
    roots = [(total + math.sqrt(discriminant)) / 2, (total - math.sqrt(discriminant)) / 2]
    return 1.0 / a, 1e6 / roots[0], 1e6 / roots[1]


# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------

def noise_fit(frequency, density, low_hz=1e5, high_hz=2e6):
    """White density and flicker density at 1 Hz (V/rtHz) of S = w^2 + f1^2/f.

    The fit runs from low_hz to high_hz and weighs each point by its own
    size, so both ends of that band count. Below about 100 kHz the flicker of
    a trimmed DAC's reference, shaped by the pole of its filtered line, does
    not follow 1/f, and a fit that reached down there would pull the white
    term below the density at 1 MHz.
    """
    frequency, density = _checked(frequency, density)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(band) < 3:
        raise FitError("fewer than 3 noise points")
    power = density[band] ** 2
    if np.any(power <= 0):
        raise FitError("a noise density is not positive")
    basis = np.column_stack([np.ones_like(power), 1.0 / frequency[band]]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if white <= 0 or flicker < 0:
        raise FitError(f"noise fit is not physical (white {white:g}, flicker {flicker:g} V^2/Hz)")
    return math.sqrt(white), math.sqrt(flicker)


# ----------------------------------------------------------------------------
# Cubic term
# ----------------------------------------------------------------------------

def cubic_fit(vin, vout, span=0.4):
    """Small-signal gain and output-referred cubic c of y - c*y^3, y = gain*vin.

    A fifth-order polynomial is fitted where the output stays within span
    of its value at zero input.
    """
    vin, vout = _checked(vin, vout)
    centre = np.interp(0.0, vin, vout)
    band = np.abs(vout - centre) <= span
    if np.count_nonzero(band) < 8:
        raise FitError("fewer than 8 points within the span")
    coefficients = np.polynomial.polynomial.polyfit(vin[band], vout[band], 5)
    gain, third = coefficients[1], coefficients[3]
    if gain <= 0:
        raise FitError("the gain is not positive")
    return gain, -third / gain ** 3


# ----------------------------------------------------------------------------
# Corner of the servo
# ----------------------------------------------------------------------------

def lower_corner(frequency, gain_db, reference_hz=1e6, drop_db=3.0):
    """First rising crossing of the gain drop_db below its value at reference_hz.

    Both values are interpolated linearly in frequency, as ngspice's meas does.
    """
    frequency, gain_db = _checked(frequency, gain_db)
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise FitError(f"the sweep does not reach {reference_hz:g} Hz")
    target = np.interp(reference_hz, frequency, gain_db) - drop_db
    for index in range(len(frequency) - 1):
        low, high = gain_db[index], gain_db[index + 1]
        if low < target <= high:
            share = (target - low) / (high - low)
            corner = frequency[index] + share * (frequency[index + 1] - frequency[index])
            if corner >= reference_hz:
                break
            return corner
    raise FitError(f"no rising crossing {drop_db:g} dB below the gain at {reference_hz:g} Hz")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """Values of the lines 'name = number' for each of names; the last one counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise FitError(f"unreadable value in '{line.strip()}'") from None
            if not math.isfinite(value):
                raise FitError(f"value is not finite in '{line.strip()}'")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"no value printed for {', '.join(missing)}")
    return found
