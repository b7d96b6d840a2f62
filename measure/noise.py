# ==========================================================================
# measure/noise.py  integrated noise from a .noise density
# ==========================================================================
import os
import re

import numpy as np

from . import MeasureError

# generators of the PSP MOS, r3_cmc and plain resistor noise models
GENERATOR = re.compile(
    r"onoise_total_(?P<device>.+)_(?P<generator>flicker|ibd|ibs|idid|ididedge|igd|igig|igs"
    r"|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|body|end|thermal|1overf)")
SIDE_MARK = re.compile(r"[pn]?\d*$")


def integrated_rms(frequency, density, low, high):
    """RMS of a noise density in V/sqrt(Hz) integrated from low to high.

    The density is interpolated on log f, and the band edges must lie inside
    the swept range.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("frequency and density differ in length or are empty")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("frequency must rise and density must not be negative")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep")

    grid = np.logspace(np.log10(low), np.log10(min(high, frequency[-1])), 2001)
    power = np.interp(np.log10(grid), np.log10(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def contributor_shares(path):
    """Shares of the integrated output noise power by device group.

    Reads the lines "onoise_total_<device>_<generator> = <V rms>" that ngspice
    prints from an integrated noise plot, and skips the device totals, which
    ngspice integrates apart. A device is named by its leaf
    instance without a trailing side or unit mark (xmlvp and xmlvn are xmlv,
    xmfop1 is xmfo), so both sides and every cell add into one group. The
    shares are of the summed generator powers and add up to 1.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such noise summary")

    groups = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}:{number}: not a name = value line")
            name = name.strip()
            try:
                rms = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {value.strip()}") from None
            if not np.isfinite(rms) or rms < 0:
                raise MeasureError(f"{path}:{number}: {rms} is no rms value")
            generator = GENERATOR.fullmatch(name)
            if generator is None:
                continue
            instance = generator.group("device").split(".")
            group = SIDE_MARK.sub("", instance[-2] if len(instance) > 1 else instance[0])
            groups[group] = groups.get(group, 0.0) + rms ** 2

    total = sum(groups.values())
    if not groups or total <= 0:
        raise MeasureError(f"{path}: no noise generator found")
    return sorted(((group, power / total) for group, power in groups.items()),
                  key=lambda item: -item[1])
