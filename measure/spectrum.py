# ==========================================================================
# measure/spectrum.py  harmonics over whole periods
# ==========================================================================
import numpy as np

from . import MeasureError


def checked_record(time, signal):
    """time and signal as float arrays of one length, finite, with time rising."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length or are empty")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def periodic_spectrum(time, signal, span, samples):
    """Line amplitudes of the last span of a record, resampled on samples uniform points.

    The span ends at the last time point and is taken as one period of the
    grid, so no window is needed. Line k lies at k / span.
    """
    time, signal = checked_record(time, signal)

    start = time[-1] - span
    if start < time[0] - 1e-12 * span:
        raise MeasureError(f"waveform covers {time[-1] - time[0]:.3g} s, {span:.3g} s needed")
    grid = start + np.arange(samples) * span / samples
    return np.abs(np.fft.rfft(np.interp(grid, time, signal))) / samples * 2


def harmonics(time, signal, frequency, periods, count=5, points_per_period=256):
    """Amplitudes of the first `count` harmonics over the last whole periods.

    The waveform is resampled on a uniform grid covering exactly `periods`
    periods that end at the last time point, so no window is needed.
    """
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    spectrum = periodic_spectrum(time, signal, periods / frequency, int(periods * points_per_period))
    bins = [periods * order for order in range(1, count + 1)]
    if bins[-1] >= len(spectrum):
        raise MeasureError("too few points per period for the harmonics asked")
    return spectrum[bins]


def hd3_dbc(time, signal, frequency, periods):
    """Third harmonic relative to the fundamental, in dBc."""
    amplitude = harmonics(time, signal, frequency, periods, count=3)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(max(amplitude[2], 1e-30) / amplitude[0])


def fundamental(time, signal, frequency, periods):
    """Amplitude of the fundamental."""
    return harmonics(time, signal, frequency, periods, count=1)[0]
