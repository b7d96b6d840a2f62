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


def reduce_margin(margin_deg):
    """A phase margin reduced into (-180, 180] degrees."""
    margin_deg = float(margin_deg)
    if not np.isfinite(margin_deg):
        raise MeasureError("phase margin is nan or inf")
    return 180.0 - (180.0 - margin_deg) % 360.0


def phase_margin(frequency, gain_db, phase_deg):
    """Worst phase margin over every 0 dB crossing of a loop gain given as T = -A*B.

    phase_deg is the phase of the loop gain itself. The margin at a crossing
    is 180 degrees plus that phase, reduced into (-180, 180] degrees. A loop
    gain that grazes 0 dB crosses it more than once, and the last crossing
    can hold the smaller margin. Returns the margin and its crossing.
    """
    frequency, (gain_db, phase_deg) = _check(frequency, gain_db, phase_deg)
    if not (np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase_deg))):
        raise MeasureError("loop gain holds nan or inf")
    if gain_db[0] <= 0:
        raise MeasureError("loop gain is below 0 dB at the lowest frequency")
    crossings = []
    for index in np.nonzero(np.sign(gain_db[1:]) != np.sign(gain_db[:-1]))[0]:
        f0, f1 = np.log10(frequency[index]), np.log10(frequency[index + 1])
        g0, g1 = gain_db[index], gain_db[index + 1]
        crossings.append(10 ** (f0 - g0 * (f1 - f0) / (g1 - g0)))
    if not crossings:
        raise MeasureError("loop gain never crosses 0 dB")

    # A loop with a right-half-plane pole turns its phase up, and the unwrapped
    # phase can pass a full turn, which would read as a huge margin.
    phase = np.degrees(np.unwrap(np.radians(phase_deg)))
    margins = [(reduce_margin(180.0 + np.interp(np.log10(crossing), np.log10(frequency), phase)), crossing)
               for crossing in crossings]
    return min(margins)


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


def step_overshoot(time, signal, step_time, settled_share=0.02):
    """Overshoot of a step response past its final value, as a share of the step.

    The level before step_time is the start, and the mean of the last tenth of
    the record after it is the final value. The record must have settled there
    to within settled_share of the step. A response that passes its final value
    by no more than its residual there has no overshoot. Returns the overshoot
    and the step (final less start).
    """
    time, (signal,) = _check(time, signal)
    if not np.all(np.isfinite(signal)):
        raise MeasureError("step record holds nan or inf")
    before = np.nonzero(time < step_time)[0]
    after = np.nonzero(time >= step_time)[0]
    if before.size == 0 or after.size < 10:
        raise MeasureError("step record does not span the step")

    start = signal[before[-1]]
    tail = time >= time[-1] - 0.1 * (time[-1] - step_time)
    final = float(np.mean(signal[tail]))
    step = final - start
    if abs(step) <= 1e-7 * np.max(np.abs(signal)):
        raise MeasureError("no step response")
    residual = float(np.max(np.abs(signal[tail] - final)))
    if residual > settled_share * abs(step):
        raise MeasureError("step response has not settled by the end of the record")

    # a peak within the residual of the tail is a creeping final value, no overshoot
    past = float(np.max(np.sign(step) * (signal[after] - final)))
    return (past / abs(step) if past > residual else 0.0), step


def damping_from_overshoot(overshoot):
    """Damping ratio of the second-order step with this overshoot (a share, not %).

    zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2). A step without overshoot is damped
    at least critically and reads as 1.
    """
    overshoot = float(overshoot)
    if not np.isfinite(overshoot) or overshoot < 0:
        raise MeasureError(f"overshoot {overshoot} is no share")
    if overshoot == 0:
        return 1.0
    logarithm = np.log(overshoot)
    return float(-logarithm / np.sqrt(np.pi ** 2 + logarithm ** 2))


def margin_from_damping(zeta):
    """Phase margin of the second-order loop closed with damping zeta, degrees.

    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), the loop being an
    integrator with one pole, so zeta 0.5 gives 51.8 degrees and 1 gives 76.3.
    """
    zeta = float(zeta)
    if not np.isfinite(zeta) or zeta <= -1 or zeta > 1:
        raise MeasureError(f"damping {zeta} out of range")
    return float(np.degrees(np.arctan2(2 * zeta, np.sqrt(np.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))))
