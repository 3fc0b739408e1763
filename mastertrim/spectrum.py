# ----------------------------------------------------------------------------
# spectrum.py            tone amplitudes by least-squares fit
# ----------------------------------------------------------------------------

import math

import numpy as np


class SpectrumError(Exception):
    pass


def window(time, values, start, stop):
    """Resample values uniformly on [start, stop) with at least 64 points a period of 100 MHz."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise SpectrumError(f"window {start:g} to {stop:g} s lies outside the run "
                            f"({time[0]:g} to {time[-1]:g} s)")
    points = max(4096, int(round((stop - start) * 6.4e9)))
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def amplitudes(time, values, frequencies):
    """Peak amplitude of each frequency in the fit, with a DC term.

    The frequencies must be whole multiples of 1/(window length) for the fit
    to be exact; other frequencies leak.
    """
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return [math.hypot(fit[1 + 2 * k], fit[2 + 2 * k]) for k in range(len(frequencies))]


def tone_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one tone (with its second and third harmonics fitted too)."""
    grid, samples = window(time, values, start, stop)
    return amplitudes(grid, samples, [frequency, 2 * frequency, 3 * frequency])[0]


def two_tone(time, values, f1, f2, start, stop):
    """Tone amplitudes with the worse third-order and second-order products.

    IM3 is in dB against the product's nearer tone. IM2 takes the larger of
    f2 - f1 and f1 + f2 against the geometric mean of the tones, because
    each of them grows as the product of both.
    """
    if not f1 < f2:
        raise SpectrumError("two_tone needs f1 < f2")
    grid, samples = window(time, values, start, stop)
    low, high = 2 * f1 - f2, 2 * f2 - f1
    others = [2 * f1, 2 * f2, 3 * f1, 3 * f2, 2 * f1 + f2, 2 * f2 + f1]
    a1, a2, a_low, a_high, a_diff, a_sum, *_ = amplitudes(
        grid, samples, [f1, f2, low, high, f2 - f1, f1 + f2] + others)
    if min(a1, a2) <= 0:
        raise SpectrumError("a tone has no amplitude")
    tiny = 1e-30
    im3_low = 20 * math.log10(max(a_low, tiny) / a1)
    im3_high = 20 * math.log10(max(a_high, tiny) / a2)
    im2 = 20 * math.log10(max(a_diff, a_sum, tiny) / math.sqrt(a1 * a2))
    return {"a1": a1, "a2": a2, "im3_dbc": max(im3_low, im3_high), "im2_dbc": im2}


def tone_pair(time, values, f1, f2, start, stop):
    """Amplitudes of two tones, fitted with the products of two_tone beside them."""
    grid, samples = window(time, values, start, stop)
    products = [2 * f1 - f2, 2 * f2 - f1, f2 - f1, f1 + f2]
    b1, b2, *_ = amplitudes(grid, samples, [f1, f2] + products)
    if min(b1, b2) <= 0:
        raise SpectrumError("a tone has no amplitude")
    return b1, b2


def power_dbm(amplitude, resistance=50.0):
    """Power of a sine of this peak amplitude into resistance, in dBm."""
    if amplitude <= 0 or resistance <= 0:
        raise SpectrumError("power of a tone needs a positive amplitude and resistance")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def intercept_dbm(input_dbm, product_dbc, order):
    """Input intercept of an order-n product from one tone's input power and
    the product's level against the output tone."""
    if order < 2:
        raise SpectrumError("an intercept needs order 2 or more")
    return input_dbm - product_dbc / (order - 1)


def compression_point(inputs, outputs, drop_db=1.0):
    """Input and output amplitude where the gain has fallen drop_db below the
    gain at the smallest input, interpolated between the stepped levels."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise SpectrumError("compression needs three or more levels of input and output")
    pairs = sorted(zip(inputs, outputs))
    if min(value for pair in pairs for value in pair) <= 0:
        raise SpectrumError("a level has no amplitude")
    small = 20 * math.log10(pairs[0][1] / pairs[0][0])
    drops = [small - 20 * math.log10(out / inp) for inp, out in pairs]
    for k in range(1, len(pairs)):
        if drops[k] >= drop_db:
            share = (drop_db - drops[k - 1]) / (drops[k] - drops[k - 1])
            level = pairs[k - 1][0] + share * (pairs[k][0] - pairs[k - 1][0])
            return level, level * 10 ** ((small - drop_db) / 20)
    raise SpectrumError(f"the gain falls only {max(drops):.2f} dB over the levels")
