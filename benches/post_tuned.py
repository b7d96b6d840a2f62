#!/usr/bin/env python3
# ==========================================================================
# benches/post_tuned.py  figures of the tuned-mode benches
# ==========================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.distortion import harmonic_distortion  # noqa: E402
from measure.response import cutoff, damping_from_overshoot, margin_from_damping, step_overshoot  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.tuned import settle_point, spur_levels, tone_cutoff, window_cutoffs  # noqa: E402

SPAN = 80e-6
LOW_TONES = (12.5e3, 50e3, 62.5e3)
HIGH_TONES = (50e3, 200e3, 250e3)
LOW_WINDOW_END = 120e-6
HIGH_WINDOW_END = 220e-6

# lock: the cutoff from the phase of a tone at 50 kHz, one period a window
LOCK_TONE = 50e3
LOCK_BAND = 0.01
F_SC = 1e6
TONE = 10e3


def table(name, columns=2):
    return read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), columns)


def io_table(name):
    data = table(name, 4)
    return data[:, 0], data[:, 1], data[:, 3]


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise MeasureError(f"no points between {start * 1e6:.0f} and {stop * 1e6:.0f} us")
    return float(np.mean(values[inside]))


def tuned():
    time, vin, vout = io_table("tuned_io.txt")
    low, _ = tone_cutoff(time, vin, vout, LOW_TONES, SPAN, LOW_WINDOW_END)
    high, _ = tone_cutoff(time, vin, vout, HIGH_TONES, SPAN, HIGH_WINDOW_END)
    print(f"fc_low_khz = {low / 1e3:.3f}")
    print(f"fc_high_khz = {high / 1e3:.3f}")

    # VTUNE over each window against its start value
    level = table("tuned_vtune.txt")
    start = float(level[0, 1])
    low_mean = window_mean(level[:, 0], level[:, 1], LOW_WINDOW_END - SPAN, LOW_WINDOW_END)
    high_mean = window_mean(level[:, 0], level[:, 1], HIGH_WINDOW_END - SPAN, HIGH_WINDOW_END)
    print(f"vtune_v = {low_mean:.4f}")
    print(f"vtune_from_start_mv = {(low_mean - start) * 1e3:.3f}")
    print(f"vtune_drift_mv = {(high_mean - low_mean) * 1e3:.3f}")


def tuned_method():
    # the same tones in the static mode against the ac cutoff of the same run
    time, vin, vout = io_table("method_io.txt")
    for name, tones, end, ac_table in (("low", LOW_TONES, LOW_WINDOW_END, "method_ac_low.txt"),
                                       ("high", HIGH_TONES, HIGH_WINDOW_END, "method_ac_high.txt")):
        tran, _ = tone_cutoff(time, vin, vout, tones, SPAN, end)
        ac = table(ac_table)
        reference = cutoff(ac[:, 0], ac[:, 1])
        print(f"fc_{name}_tran_khz = {tran / 1e3:.3f}")
        print(f"fc_{name}_ac_khz = {reference / 1e3:.3f}")
        print(f"method_{name}_error_pct = {100 * (tran / reference - 1):.4f}")


def _lock(time, vin, vout, start, stop):
    ends, values = window_cutoffs(time, vin, vout, LOCK_TONE, start, stop)
    final = float(np.mean(values[-3:]))
    settled = settle_point(ends, values, LOCK_BAND, final)
    if settled is None:
        raise MeasureError(f"cutoff not within {LOCK_BAND:.0%} of its final value by {stop * 1e6:.0f} us")
    return settled, final


def _edges(time, level, threshold):
    high = level > threshold
    rises = time[1:][high[1:] & ~high[:-1]]
    falls = time[1:][~high[1:] & high[:-1]]
    return rises, falls


def tuned_lock():
    from_tune = float(os.environ.get("SIGNOFF_FROM_TUNE", "nan"))
    if from_tune not in (0.0, 1.0):
        raise MeasureError("SIGNOFF_FROM_TUNE is not 0 or 1")
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    time, vin, vout = io_table("lock_io.txt")
    logic = table("lock_logic.txt", 4)
    ready_rises, ready_falls = _edges(logic[:, 0], logic[:, 1], dvdd / 2)
    if from_tune:
        # TUNE rises at 40 us
        settled, final = _lock(time, vin, vout, 40e-6, 640e-6)
        print(f"lock_us = {(settled - 40e-6) * 1e6:.2f}")
    else:
        # from the start of the supply ramp, up to the clock stop at 570 us
        settled, final = _lock(time, vin, vout, 0.0, 560e-6)
        print(f"lock_us = {settled * 1e6:.2f}")
        stopped = (ready_falls > 570e-6) & (ready_falls < 630e-6)
        print(f"ready_low_after_stop_us = {(ready_falls[stopped][0] - 570e-6) * 1e6 if stopped.any() else -1:.3f}")
        after = ready_rises[ready_rises > 570e-6]
        print(f"ready_high_during_stop = {int(after.size > 0 and after[0] < 630e-6)}")
    print(f"lock_fc_khz = {final / 1e3:.3f}")
    if ready_rises.size == 0:
        raise MeasureError("READY never rose")
    print(f"ready_us = {ready_rises[0] * 1e6:.2f}")
    print(f"ready_after_lock_us = {(ready_rises[0] - settled) * 1e6:.2f}")


STEP_AT = 30e-6


def tune_step():
    level = table("tune_step_vtune.txt")
    time, vtune = level[:, 0], level[:, 1]

    # VTUNE averaged over each f_SC period, so its ripple does not read as overshoot
    edges = np.arange(time[0], time[-1] - 1 / F_SC, 1 / F_SC)
    centres = edges + 0.5 / F_SC
    means = np.array([window_mean(time, vtune, edge, edge + 1 / F_SC) for edge in edges])
    overshoot, size = step_overshoot(centres, means, STEP_AT)
    zeta = damping_from_overshoot(overshoot)
    print("# zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2), "
          "PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), no overshoot read as zeta = 1")
    print(f"step_vtune_mv = {size * 1e3:.3f}")
    print(f"step_overshoot_pct = {overshoot * 100:.3f}")
    print(f"step_zeta = {zeta:.4f}")
    print(f"step_pm_deg = {margin_from_damping(zeta):.3f}")


def tuned_spur():
    data = table("tuned_spur_out.txt")
    clock, clock_at, sideband, sideband_at = spur_levels(data[:, 0], data[:, 1], TONE, F_SC / 2, 4e6)
    print(f"spur_dbc = {clock:.2f}")
    print(f"spur_khz = {clock_at / 1e3:.1f}")
    print(f"sideband_dbc = {sideband:.2f}")
    print(f"sideband_khz = {sideband_at / 1e3:.1f}")
    print(f"spur_worst_dbc = {max(clock, sideband):.2f}")


def tuned_hd3():
    data = table("hd3_out.txt")
    hd2, hd3, amplitude = harmonic_distortion(data[:, 0], data[:, 1], TONE, 2)
    print(f"out_vpp = {2 * amplitude:.4f}")
    print(f"hd2_dbc = {hd2:.3f}")
    print(f"hd3_dbc = {hd3:.3f}")


STOP_AT = 60e-6


def tuned_clock_stop():
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    time, vin, vout = io_table("clock_stop_io.txt")
    ends, values = window_cutoffs(time, vin, vout, LOCK_TONE, 0.0, time[-1])
    before = values[(ends > STOP_AT - 40e-6 - 1e-9) & (ends <= STOP_AT + 1e-9)]
    if before.size == 0:
        raise MeasureError("no cutoff window before the clock stop")
    reference = float(np.mean(before))
    held = values[ends > STOP_AT + 1 / LOCK_TONE]
    deviation = 100 * (held / reference - 1)
    print(f"fc_before_khz = {reference / 1e3:.3f}")
    print(f"fc_end_khz = {values[-1] / 1e3:.3f}")
    print(f"drift_end_pct = {deviation[-1]:.4f}")
    print(f"drift_pct = {np.max(np.abs(deviation)):.4f}")

    logic = table("clock_stop_logic.txt", 6)
    hold_rises, _ = _edges(logic[:, 0], logic[:, 1], logic[:, 1].max() / 2)
    trips = hold_rises[hold_rises > STOP_AT]
    if trips.size == 0:
        raise MeasureError("HOLD never rose after the clock stopped")
    print(f"hold_after_stop_us = {(trips[0] - STOP_AT) * 1e6:.3f}")
    late = logic[:, 0] > trips[0] + 1e-6
    print(f"ready_high_while_stopped = {int(np.any(logic[late, 3] > dvdd / 2))}")
    vtune = logic[:, 5]
    print(f"vtune_drift_mv = {(vtune[-1] - window_mean(logic[:, 0], vtune, STOP_AT - 20e-6, STOP_AT)) * 1e3:.3f}")


BENCHES = {
    "tuned": tuned,
    "tuned_method": tuned_method,
    "tuned_lock": tuned_lock,
    "tune_step": tune_step,
    "tuned_spur": tuned_spur,
    "tuned_hd3": tuned_hd3,
    "tuned_clock_stop": tuned_clock_stop,
}


if __name__ == "__main__":
    sys.exit(post.main(BENCHES, "post_tuned.py", (MeasureError, KeyError, ValueError)))
