# ==========================================================================
# measure/response.py  cutoff, phase margin and worst case
# ==========================================================================
import numpy as np

from . import MeasureError


def _check(frequency, *columns):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over at least two points")
    arrays = [np.asarray(column, dtype=float) for column in columns]
    for array in arrays:
        if array.shape != frequency.shape:
            raise MeasureError("columns differ in length")
    return frequency, arrays


def _log_cross(frequency, values, level):
    """First frequency where values fall through level, interpolated on log f."""
    below = np.nonzero(values <= level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    index = below[0]
    f0, f1 = np.log10(frequency[index - 1]), np.log10(frequency[index])
    v0, v1 = values[index - 1], values[index]
    return 10 ** (f0 + (level - v0) * (f1 - f0) / (v1 - v0))


def cutoff(frequency, gain_db, drop_db=3.0):
    """Frequency where the gain first falls drop_db below its value at the lowest frequency."""
    frequency, (gain_db,) = _check(frequency, gain_db)
    crossing = _log_cross(frequency, gain_db, gain_db[0] - drop_db)
    if crossing is None:
        raise MeasureError(f"gain never falls {drop_db} dB below its starting value")
    return crossing


def peaking(frequency, gain_db):
    """Largest rise of the gain above its value at the lowest frequency, in dB."""
    frequency, (gain_db,) = _check(frequency, gain_db)
    if not np.all(np.isfinite(gain_db)):
        raise MeasureError("gain holds nan or inf")
    return float(np.max(gain_db) - gain_db[0])


def phase_margin(frequency, gain_db, phase_deg):
    """Phase margin at the first 0 dB crossing of a loop gain given as T = -A*B.

    phase_deg is the phase of the loop gain itself. The margin is 180 degrees
    plus that phase, unwrapped from the low-frequency end.
    """
    frequency, (gain_db, phase_deg) = _check(frequency, gain_db, phase_deg)
    if gain_db[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    crossing = _log_cross(frequency, gain_db, 0.0)
    if crossing is None:
        raise MeasureError("loop gain never crosses 0 dB")
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    at_crossing = np.interp(np.log10(crossing), np.log10(frequency), phase)
    return 180.0 + at_crossing, crossing


def worst(values, lowest=True):
    """The worst of several figures: the lowest, or the highest with lowest=False."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to choose from")
    if any(np.isnan(value) for value in values):
        raise MeasureError("a value is nan")
    return min(values) if lowest else max(values)


def settle_time(time, signal, final, tolerance, start=0.0):
    """Time after start from which the signal stays within tolerance of final."""
    time, (signal,) = _check(time, signal)
    outside = np.nonzero(np.abs(signal - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("signal has not settled by the end of the run")
    return max(time[last + 1] - start, 0.0)
