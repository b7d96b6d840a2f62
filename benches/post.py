#!/usr/bin/env python3
# ==========================================================================
# benches/post.py  figures of the filter benches from their tables
# ==========================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError  # noqa: E402
from measure.distortion import harmonic_distortion  # noqa: E402
from measure.fit import hd3_from_coefficients, odd_coefficients  # noqa: E402
from measure.noise import contributor_shares, integrated_rms  # noqa: E402
from measure.response import (cutoff, damping_from_overshoot, margin_from_damping, peaking,  # noqa: E402
                              phase_margin, settle_time, step_overshoot, worst)
from measure.spectrum import fundamental, hd3_dbc  # noqa: E402
from measure.table import read_table  # noqa: E402

TONE = 10e3
SETTLE_TOLERANCE = 0.01


def table(name, columns=2):
    return read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), columns)


def ac():
    data = table("ac_gain.txt")
    print(f"fc_khz = {cutoff(data[:, 0], data[:, 1]) / 1e3:.3f}")
    print(f"peaking_db = {peaking(data[:, 0], data[:, 1]):.4f}")


def noise():
    gain = table("noise_gain.txt")
    density = table("noise_density.txt")
    corner = cutoff(gain[:, 0], gain[:, 1])
    print(f"fc_khz = {corner / 1e3:.3f}")
    # 1 kHz to the cutoff: the nominal 50 kHz or the measured one, the wider
    band = max(50e3, corner)
    print(f"vn_uvrms = {integrated_rms(density[:, 0], density[:, 1], 1e3, band) * 1e6:.3f}")

    # three largest device groups, 1 kHz to 50 kHz
    shares = contributor_shares(os.path.join(os.environ["SIGNOFF_DIR"], "noise_devices.txt"))
    if len(shares) < 3:
        raise MeasureError("fewer than three noise contributors")
    print("largest contributors: " + ", ".join(f"{group} {share * 100:.1f}%" for group, share in shares[:3]))
    for rank, (group, share) in zip(("largest", "second", "third"), shares):
        print(f"{rank}_share_pct = {share * 100:.2f}")


HD3_PERIODS = 2


def hd3():
    data = table("hd3_out.txt")
    hd2, hd3, amplitude = harmonic_distortion(data[:, 0], data[:, 1], TONE, HD3_PERIODS)
    print(f"out_vpp = {2 * amplitude:.4f}")
    print(f"hd2_dbc = {hd2:.3f}")
    print(f"hd3_dbc = {hd3:.3f}")

    # common modes over the same periods, for the ADC's input range
    levels = table("hd3_cm.txt", 6)
    window = levels[:, 0] >= levels[-1, 0] - HD3_PERIODS / TONE
    for name, column in (("out", 1), ("x", 3), ("y", 5)):
        print(f"{name}_cm_v = {np.mean(levels[window, column]):.4f}")


def hd3_csc():
    full = table("hd3_out.txt")
    twin = table("hd3_csc_out.txt")
    full_dbc = hd3_dbc(full[:, 0], full[:, 1], TONE, 4)
    twin_dbc = hd3_dbc(twin[:, 0], twin[:, 1], TONE, 4)
    print(f"hd3_dbc = {full_dbc:.3f}")
    print(f"csc_only_hd3_dbc = {twin_dbc:.3f}")
    print(f"csc_only_out_vpp = {2 * fundamental(twin[:, 0], twin[:, 1], TONE, 4):.4f}")
    print(f"improvement_db = {twin_dbc - full_dbc:.3f}")

    # equal G shows as equal cutoffs, since the passband gain is GIN over GFB
    response = table("hd3_csc_ac.txt", 4)
    full_khz = cutoff(response[:, 0], response[:, 1]) / 1e3
    twin_khz = cutoff(response[:, 2], response[:, 3]) / 1e3
    print(f"fc_khz = {full_khz:.3f}")
    print(f"csc_only_fc_khz = {twin_khz:.3f}")
    print(f"csc_only_fc_difference_pct = {100 * (twin_khz / full_khz - 1):.3f}")


def _settle(name, quiet_from, quiet_to):
    data = table(name)
    time, level = data[:, 0], data[:, 1]
    window = (time >= quiet_from) & (time <= quiet_to)
    if not window.any():
        raise MeasureError(f"{name}: no points between {quiet_from} and {quiet_to} s")
    final = float(np.mean(level[window]))
    early = time <= quiet_to
    return settle_time(time[early], level[early], final, SETTLE_TOLERANCE) * 1e6


# The final common mode is taken just past the rows' 100 us limit, so a
# start-up slower than the limit still moves in that window and reads long.
QUIET_FROM = 110e-6
QUIET_TO = 130e-6
TONE_START = 130e-6
TONE_SETTLE = 50e-6


def startup():
    print(f"settle_us = {_settle('startup_cm.txt', QUIET_FROM, QUIET_TO):.3f}")

    # tone gain over the last period, once the filter has followed the tone's onset
    out = table("startup_out.txt")
    source = table("startup_in.txt")
    if out[-1, 0] - 1 / TONE < TONE_START + TONE_SETTLE:
        raise MeasureError(f"startup_out.txt ends at {out[-1, 0] * 1e6:.0f} us, before a settled tone period")
    gain = fundamental(out[:, 0], out[:, 1], TONE, 1) / fundamental(source[:, 0], source[:, 1], TONE, 1)
    print(f"tone_gain_db = {20 * np.log10(gain):.3f}")

    x_high = _settle("startup_x_high.txt", QUIET_FROM, QUIET_TO)
    y_high = _settle("startup_y_high.txt", QUIET_FROM, QUIET_TO)
    print(f"settle_x_high_us = {x_high:.3f}")
    print(f"settle_y_high_us = {y_high:.3f}")
    print(f"settle_wrong_state_us = {worst([x_high, y_high], lowest=False):.3f}")


def supply():
    gain = table("supply_gain.txt")
    rejection = table("supply_rejection.txt")
    passband = np.interp(3.0, np.log10(gain[:, 0]), gain[:, 1])
    leak = np.interp(6.0, np.log10(rejection[:, 0]), rejection[:, 1])
    print(f"passband_db = {passband:.3f}")
    print(f"supply_gain_db = {leak:.3f}")
    print(f"rejection_db = {passband - leak:.3f}")


def loops(prefix, names):
    margins = []
    for name in names:
        data = table(f"{prefix}_{name}.txt", 4)
        margin, crossing = phase_margin(data[:, 0], data[:, 1], data[:, 3])
        margins.append(margin)
        print(f"{name}_pm_deg = {margin:.3f}")
        print(f"{name}_unity_khz = {crossing / 1e3:.3f}")
    print(f"pm_deg = {worst(margins):.3f}")


# common-mode step of benches/cmfb.sp, from its Newton operating point
STEP_AT = 5e-6
STEP_BEFORE = 2e-6
# twice the row's 10 us limit, so an unsettled step fails its row
STEP_WINDOW = 20e-6


def cmfb():
    # loop gains, then a 1 uA common-mode current step into X
    loops("loop", ["x", "y"])
    step = table("cm_step.txt", 4)
    time = step[:, 0]
    if time[-1] < STEP_AT + STEP_WINDOW - 1e-9:
        raise MeasureError(f"cm_step.txt ends at {time[-1] * 1e6:.1f} us, before the step's window")
    after = time >= STEP_AT
    settles = []
    undershoots = []
    for column, name in ((1, "x"), (3, "y")):
        level = step[:, column]
        before = float(np.mean(level[(time > STEP_AT - STEP_BEFORE) & (time < STEP_AT)]))
        deviation = level[after] - before
        peak = deviation[np.argmax(np.abs(deviation))]
        if abs(peak) < 1e-7:
            raise MeasureError(f"no common-mode response at {name}")
        reverse = max(0.0, float(np.max(-np.sign(peak) * deviation)))
        print(f"cm_step_{name}_peak_mv = {peak * 1e3:.4f}")
        print(f"cm_step_{name}_undershoot_pct = {100 * reverse / abs(peak):.3f}")
        try:
            settled = settle_time(time[after], deviation, 0.0, 0.05 * abs(peak), STEP_AT)
        except MeasureError:
            # an unsettled loop reads as settling over the whole window, which fails its row
            settled = time[-1] - STEP_AT
            print(f"# cm step at {name}: not settled by the end of the run")
        print(f"cm_step_{name}_settle_us = {settled * 1e6:.3f}")
        settles.append(settled * 1e6)
        undershoots.append(100 * reverse / abs(peak))
    print(f"cm_step_settle_us = {worst(settles, lowest=False):.3f}")
    # Y answers through GI, so only the stepped node shows the loop's damping
    print(f"cm_step_undershoot_pct = {undershoots[0]:.3f}")


REPLICA_STEP_AT = 1e-6


def vds_loop():
    loops("loop", ["replica", "follower", "vsc", "csc", "feedforward"])

    # closed replica loop after its 1 mV reference step, read as a second-order loop
    step = table("replica_step.txt")
    overshoot, size = step_overshoot(step[:, 0], step[:, 1], REPLICA_STEP_AT)
    zeta = damping_from_overshoot(overshoot)
    print("# zeta = -ln(OS) / sqrt(pi^2 + ln(OS)^2), "
          "PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), no overshoot read as zeta = 1")
    print(f"replica_step_drain_uv = {size * 1e6:.2f}")
    print(f"replica_step_overshoot_pct = {overshoot * 100:.3f}")
    print(f"replica_step_zeta = {zeta:.4f}")
    print(f"replica_step_pm_deg = {margin_from_damping(zeta):.3f}")


CELL_PEAK = 0.5


def cell():
    # DC transfer of the cell and of its ideal-drain twin, 1 Vpp differential input
    data = table("cell_dc.txt", 8)
    swing = np.abs(data[:, 0]) <= CELL_PEAK + 1e-9
    x = data[swing, 0]
    figures = {}
    for name, column in (("cell", 1), ("twin", 3)):
        a1, a3 = odd_coefficients(x, data[swing, column])
        figures[name] = (a1, hd3_from_coefficients(a1, a3, CELL_PEAK), a3)
        print(f"{name}_g_us = {a1 * 1e6:.4f}")
        print(f"{name}_a3_norm = {a3 / a1:.6f}")
        print(f"{name}_hd3_dbc = {figures[name][1]:.3f}")
    print(f"g_error_pct = {100 * (figures['cell'][0] / figures['twin'][0] - 1):.3f}")
    drain_a3 = figures["cell"][2] - figures["twin"][2]
    print(f"drain_only_hd3_dbc = {hd3_from_coefficients(figures['cell'][0], drain_a3, CELL_PEAK):.3f}")
    for name, column in (("vsc", 5), ("csc", 7)):
        drain = data[swing, column]
        print(f"{name}_drain_swing_mv = {(drain.max() - drain.min()) * 1e3:.4f}")
    # input common mode over +-0.1 V: the CSC must stay current-biased
    cm = table("cell_cm.txt", 4)
    offset, source, pair = cm[:, 0], cm[:, 1], cm[:, 3]
    centre = int(np.argmin(np.abs(offset)))
    if abs(pair[centre]) < 1e-9:
        raise MeasureError("no CSC pair current")
    print(f"cm_follow = {np.polyfit(offset, source, 1)[0]:.4f}")
    print(f"pair_current_change_pct = {100 * (np.max(np.abs(pair / pair[centre] - 1))):.4f}")


BENCHES = {
    "cell": cell,
    "ac": ac,
    "noise": noise,
    "hd3": hd3,
    "hd3_csc": hd3_csc,
    "startup": startup,
    "supply": supply,
    "cmfb": cmfb,
    "vds_loop": vds_loop,
}


def main(benches=BENCHES, script="post.py", errors=(MeasureError,)):
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print(f"usage: {script} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        benches[sys.argv[1]]()
    except errors as error:
        print(f"post {sys.argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
