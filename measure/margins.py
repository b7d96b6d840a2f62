# ==========================================================================
# measure/margins.py  device region margins over a transient
# ==========================================================================
import numpy as np

from . import MeasureError


def region_margins(time, vsat, window):
    """Margin of each device to the edge of its region over the last window seconds.

    vsat holds one column a device of Vds less Vdsat (PSP's vsat, both in the
    device's own sense), first row at the operating point. A device below its
    Vdsat there is meant to be in triode and its margin is Vdsat less Vds,
    the others are meant to be saturated and their margin is Vds less Vdsat.
    Returns, a device each, (quiescent margin, worst margin, share of the
    window spent below zero).
    """
    time = np.asarray(time, dtype=float)
    vsat = np.asarray(vsat, dtype=float)
    if vsat.ndim != 2 or vsat.shape[0] != time.size or time.size < 2:
        raise MeasureError("vsat must hold one row per time point and one column per device")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not np.all(np.isfinite(vsat)):
        raise MeasureError("vsat holds nan or inf")
    if not 0 < window < time[-1] - time[0]:
        raise MeasureError("the window must lie inside the run")
    late = time >= time[-1] - window
    results = []
    for column in vsat.T:
        sense = -1.0 if column[0] < 0 else 1.0
        margin = sense * column[late]
        results.append((float(sense * column[0]), float(margin.min()), float(np.mean(margin < 0))))
    return results


def worst_devices(names, results, count):
    """The count devices with the smallest worst margin, as (name, quiescent, worst, share)."""
    if len(names) != len(results):
        raise MeasureError("one name per device is needed")
    if not 0 < count:
        raise MeasureError("count must be positive")
    rows = [(name,) + tuple(result) for name, result in zip(names, results)]
    return sorted(rows, key=lambda row: row[2])[:count]
