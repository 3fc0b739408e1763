# ----------------------------------------------------------------------------
# transient.py           settling and long-spectrum figures of model runs
# ----------------------------------------------------------------------------

import math

import numpy as np


class TransientError(Exception):
    pass


def _checked(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if len(time) != len(values) or len(time) < 2:
        raise TransientError("time and values differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise TransientError("a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise TransientError("time is not increasing")
    return time, values


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def value_at(time, values, at):
    time, values = _checked(time, values)
    if not time[0] <= at <= time[-1]:
        raise TransientError(f"{at:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, values))


def settle_time(time, values, event, bound):
    """Time after event from which |values| stays below bound, or None if it never does."""
    time, values = _checked(time, values)
    if not time[0] <= event < time[-1]:
        raise TransientError(f"event at {event:g} s lies outside the run")
    after = time >= event
    outside = np.nonzero(after & (np.abs(values) >= bound))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return None
    # crossing between the last sample outside and the next one inside
    low, high = abs(values[last]), abs(values[last + 1])
    share = (low - bound) / (low - high)
    return float(time[last] + share * (time[last + 1] - time[last]) - event)


# ----------------------------------------------------------------------------
# Long two-tone spectrum
# ----------------------------------------------------------------------------

def spectrum(time, values, start, stop, step):
    """Peak amplitude of each bin of a rectangular FFT over [start, stop).

    The run is resampled on a uniform grid of step. Tones must fall on whole
    bins of 1/(stop - start) to avoid leakage.
    """
    time, values = _checked(time, values)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise TransientError(f"window {start:g} to {stop:g} s lies outside the run")
    points = int(round((stop - start) / step))
    if points < 16:
        raise TransientError("fewer than 16 points in the window")
    grid = start + step * np.arange(points)
    samples = np.interp(grid, time, values)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / points
    amplitude[0] /= 2
    return np.fft.rfftfreq(points, step), amplitude


def bin_of(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    spacing = frequency[1] - frequency[0]
    if abs(frequency[index] - target) > 1e-6 * spacing:
        raise TransientError(f"{target:g} Hz is not on a bin of {spacing:g} Hz")
    return index


def two_tone_im3(frequency, amplitude, f1, f2):
    """Tone amplitudes and the worse third-order product in dBc against its nearer tone."""
    if not f1 < f2:
        raise TransientError("two_tone_im3 needs f1 < f2")
    a1, a2 = amplitude[bin_of(frequency, f1)], amplitude[bin_of(frequency, f2)]
    if min(a1, a2) <= 0:
        raise TransientError("a tone has no amplitude")
    low = amplitude[bin_of(frequency, 2 * f1 - f2)]
    high = amplitude[bin_of(frequency, 2 * f2 - f1)]
    tiny = 1e-30
    im3 = max(20 * math.log10(max(low, tiny) / a1), 20 * math.log10(max(high, tiny) / a2))
    return {"a1": float(a1), "a2": float(a2), "im3_dbc": im3}
