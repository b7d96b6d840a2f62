# ==========================================================================
# measure/margins.py  device region margins over a transient
# ==========================================================================
import numpy as np

from . import MeasureError
from .noise import SIDE_MARK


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


def device_group(name):
    """Block and device of a flat MOS name, without side or unit marks.

    xdut.xcore.xgi.xcore.xmcop1.nsg13_hv_nmos is xgi.xmco, so both sides and
    every unit of one device fall into one group.
    """
    parts = [part for part in name.split(".") if part not in ("xdut", "xcore") and not part.startswith("n")]
    if not parts:
        raise MeasureError(f"{name}: no instance in the name")
    return ".".join(parts[:-1] + [SIDE_MARK.sub("", parts[-1])])


def worst_devices(names, results, count):
    """The count device groups with the smallest worst margin, as (group, quiescent, worst, share).

    Each group is given by its device with the smallest worst margin.
    """
    if len(names) != len(results):
        raise MeasureError("one name per device is needed")
    if not 0 < count:
        raise MeasureError("count must be positive")
    groups = {}
    for name, result in zip(names, results):
        group = device_group(name)
        if group not in groups or result[1] < groups[group][2]:
            groups[group] = (group,) + tuple(result)
    return sorted(groups.values(), key=lambda row: row[2])[:count]
