# ==========================================================================
# measure/tuned.py  cutoff from tones, lock and spurs
# ==========================================================================
import math

import numpy as np

from . import MeasureError
from .spectrum import checked_record

# points per period of the highest line when a record is resampled
POINTS_PER_PERIOD = 64


def _whole(frequency, span):
    cycles = frequency * span
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1.0) or round(cycles) < 1:
        raise MeasureError(f"{frequency:g} Hz makes no whole number of periods in {span:g} s")
    return int(round(cycles))


def phasors(time, signal, frequencies, span, stop=None):
    """Complex amplitudes of lines at frequencies over the span that ends at stop.

    stop defaults to the last time point. Every frequency must make whole
    periods in the span, so no window is needed. The phase is that of a
    cosine at the start of the span.
    """
    time, signal = checked_record(time, signal)
    stop = time[-1] if stop is None else float(stop)
    start = stop - span
    if span <= 0 or start < time[0] - 1e-9 * span or stop > time[-1] + 1e-9 * span:
        raise MeasureError(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, {start:.4g} to {stop:.4g} s needed")
    bins = [_whole(frequency, span) for frequency in frequencies]
    samples = max(bins) * POINTS_PER_PERIOD * 2
    grid = start + np.arange(samples) * span / samples
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / samples * 2
    return np.array([spectrum[line] for line in bins])


def cutoff_from_gains(frequencies, gains, drop_db=3.0):
    """-3 dB frequency of a second-order low-pass through gains at three or more frequencies.

    The inverse squared gain of any two-pole low-pass is a + b w^2 + c w^4,
    so a least-squares fit of that polynomial, which is exact for three
    frequencies, gives the DC gain and the frequency where the gain has
    fallen drop_db below it.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.size < 3 or frequencies.shape != gains.shape:
        raise MeasureError("three or more tones with one gain each are needed")
    if not (np.all(np.isfinite(gains)) and np.all(gains > 0) and np.all(frequencies > 0)):
        raise MeasureError("gains and frequencies must be positive and finite")
    if np.unique(frequencies).size != frequencies.size:
        raise MeasureError("tones must differ in frequency")
    scale = frequencies.max()
    x = (frequencies / scale) ** 2
    a, b, c = np.linalg.lstsq(np.column_stack([np.ones_like(x), x, x * x]), gains ** -2.0, rcond=None)[0]
    if not a > 0:
        raise MeasureError("fit gives no DC gain")

    # a + b x + c x^2 = a * 10^(drop / 10)
    target = a * (10 ** (drop_db / 10) - 1)
    if abs(c) < 1e-12 * abs(b):
        roots = [target / b] if b != 0 else []
    else:
        discriminant = b * b + 4 * c * target
        roots = [] if discriminant < 0 else [(-b + sign * math.sqrt(discriminant)) / (2 * c) for sign in (1, -1)]
    roots = sorted(root for root in roots if root > 0)
    if not roots:
        raise MeasureError("fitted response never falls to the drop asked")
    return scale * math.sqrt(roots[0]), 1 / math.sqrt(a)


def tone_cutoff(time, vin, vout, frequencies, span, stop=None):
    """-3 dB cutoff and DC gain from tones at frequencies, input and output records."""
    inputs = phasors(time, vin, frequencies, span, stop)
    outputs = phasors(time, vout, frequencies, span, stop)
    if np.any(np.abs(inputs) < 1e-3 * np.abs(inputs).max()):
        raise MeasureError("a tone is missing from the input")
    return cutoff_from_gains(frequencies, np.abs(outputs / inputs))


def phase_cutoff(frequency, phase_deg, quality=1 / math.sqrt(2)):
    """Natural frequency of a two-pole low-pass of given Q from its phase at frequency.

    The phase runs from 0 to -180 degrees and is -90 degrees at the natural
    frequency. With x the frequency over the natural one,
    tan(-phase) = (x / Q) / (1 - x^2).
    """
    phase = -math.radians(phase_deg) % (2 * math.pi)
    if not 0 < phase < math.pi:
        raise MeasureError(f"phase {phase_deg:g} deg lies outside a low-pass's 0 to -180 deg")

    # Q x^2 sin + x cos - Q sin = 0, the positive root
    s, c = math.sin(phase), math.cos(phase)
    x = (-c + math.sqrt(c * c + 4 * quality * quality * s * s)) / (2 * quality * s)
    return frequency / x


def window_cutoffs(time, vin, vout, frequency, start, stop, quality=1 / math.sqrt(2)):
    """Natural frequency from the tone's phase in each whole period from start to stop."""
    span = 1 / frequency
    count = int(math.floor((stop - start) * frequency + 1e-9))
    if count < 1:
        raise MeasureError("no whole period between start and stop")
    ends, values = [], []
    for index in range(1, count + 1):
        end = start + index * span
        inputs = phasors(time, vin, [frequency], span, end)[0]
        outputs = phasors(time, vout, [frequency], span, end)[0]
        if abs(inputs) == 0:
            raise MeasureError("tone missing from the input")
        ends.append(end)
        values.append(phase_cutoff(frequency, math.degrees(np.angle(outputs / inputs)), quality))
    return np.array(ends), np.array(values)


def settle_point(ends, values, band, final=None):
    """First end after which every value stays within band (a fraction) of final.

    final defaults to the last value. Returns None if the last value itself
    lies outside.
    """
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if ends.size < 2 or ends.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasureError("two or more finite values are needed")
    final = values[-1] if final is None else float(final)
    outside = np.nonzero(np.abs(values / final - 1) > band)[0]
    if outside.size == 0:
        return float(ends[0])
    if outside[-1] == values.size - 1:
        return None
    return float(ends[outside[-1] + 1])


def spur_levels(time, signal, tone, spacing, highest):
    """Worst clock line and worst tone sideband in dBc of the tone.

    The span is one period of the tone (it must be a whole number of
    periods of spacing as well). Clock lines lie at every multiple of
    spacing up to highest, sidebands at those lines plus and minus the
    tone. Returns (worst line dBc, its frequency, worst sideband dBc, its
    frequency).
    """
    if not (tone > 0 and spacing > tone and highest >= spacing):
        raise MeasureError("need 0 < tone < spacing <= highest")
    span = 1 / tone
    ratio = spacing / tone
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise MeasureError("spacing is not a whole multiple of the tone")
    step = int(round(ratio))
    count = int(math.floor(highest / spacing + 1e-9))
    time, signal = checked_record(time, signal)
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError("record shorter than one period of the tone")
    lines = (count * step + 1)
    samples = lines * POINTS_PER_PERIOD // 8 * 2
    grid = start + np.arange(samples) * span / samples
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, signal))) / samples * 2
    reference = amplitude[1]
    if not reference > 0:
        raise MeasureError("no tone")

    def worst(bins):
        levels = [(20 * math.log10(max(amplitude[b], 1e-30) / reference), b * tone) for b in bins]
        return max(levels)

    clock = worst([k * step for k in range(1, count + 1)])
    sidebands = worst([k * step + side for k in range(1, count + 1) for side in (-1, 1)])
    return clock[0], clock[1], sidebands[0], sidebands[1]
