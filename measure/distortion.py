# ==========================================================================
# measure/distortion.py  harmonic and two-tone distortion, worst points
# ==========================================================================
import math

import numpy as np

from . import MeasureError
from .spectrum import harmonics, periodic_spectrum

# a missing line is reported at this level rather than as minus infinity
FLOOR = 1e-30

# a tone more than 60 dB under the largest line counts as missing
MISSING = 1e-3


def _dbc(amplitude, reference):
    return 20 * math.log10(max(amplitude, FLOOR) / reference)


def harmonic_distortion(time, signal, frequency, periods):
    """HD2 and HD3 in dBc and the fundamental amplitude, over the last whole periods."""
    amplitude = harmonics(time, signal, frequency, periods, count=3)
    if not amplitude[0] > 0:
        raise MeasureError("no fundamental")
    return _dbc(amplitude[1], amplitude[0]), _dbc(amplitude[2], amplitude[0]), float(amplitude[0])


def line_spectrum(time, signal, resolution, highest, points_per_period=256):
    """Line frequencies and amplitudes on a grid of resolution, over the last 1 / resolution.

    The span ends at the last time point and every line of the grid makes
    whole periods in it, so no window is needed. The record is resampled
    with points_per_period points in a period of highest.
    """
    if not (resolution > 0 and highest >= resolution):
        raise MeasureError("resolution must be positive and at most the highest line")
    samples = int(math.ceil(highest / resolution)) * points_per_period
    amplitude = periodic_spectrum(time, signal, 1 / resolution, samples)
    amplitude[0] /= 2
    return np.arange(amplitude.size) * resolution, amplitude


def product_levels(time, signal, low, high, resolution, products):
    """Amplitudes of both tones and the level of each line m low + n high in dBc of the lower tone.

    products holds (m, n) pairs. Both tones must lie on the resolution grid.
    """
    if not (resolution > 0 and 0 < low < high):
        raise MeasureError("tones must satisfy 0 < low < high with a positive resolution")
    bins = []
    for frequency in (low, high):
        ratio = frequency / resolution
        if abs(ratio - round(ratio)) > 1e-6 * ratio:
            raise MeasureError(f"{frequency:g} Hz is not a whole multiple of {resolution:g} Hz")
        bins.append(int(round(ratio)))
    low_bin, high_bin = bins
    lines = {(m, n): abs(m * low_bin + n * high_bin) for m, n in products}
    if any(line == 0 for line in lines.values()):
        raise MeasureError("a product falls on DC")

    highest = max([high_bin] + list(lines.values())) * resolution
    _, amplitude = line_spectrum(time, signal, resolution, highest)
    tone_low, tone_high = amplitude[low_bin], amplitude[high_bin]
    if min(tone_low, tone_high) < MISSING * amplitude[1:].max():
        raise MeasureError("a tone is missing from the record")
    return float(tone_low), float(tone_high), {pair: _dbc(amplitude[line], tone_low) for pair, line in lines.items()}


def intermodulation(time, signal, low, high, resolution):
    """Tone amplitudes and IM3 at 2 low - high and 2 high - low, both in dBc of the lower tone."""
    if not high < 2 * low:
        raise MeasureError("2 low - high must be a positive frequency")
    tone_low, tone_high, levels = product_levels(time, signal, low, high, resolution, [(2, -1), (-1, 2)])
    return {"tone_low": tone_low, "tone_high": tone_high,
            "im3_low_dbc": levels[(2, -1)], "im3_high_dbc": levels[(-1, 2)]}


def worst_point(points, key):
    """The point whose figure under key is highest, the first of equals."""
    points = list(points)
    if not points:
        raise MeasureError("no points to choose from")
    values = []
    for point in points:
        if key not in point:
            raise MeasureError(f"a point has no {key}")
        value = float(point[key])
        if math.isnan(value):
            raise MeasureError(f"a point's {key} is nan")
        values.append(value)
    return points[int(np.argmax(values))]


def largest_magnitude(values):
    """Name of the entry with the largest absolute value, the first of equals."""
    values = dict(values)
    if not values:
        raise MeasureError("no values to choose from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return max(values, key=lambda name: abs(values[name]))
