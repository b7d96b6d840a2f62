#!/usr/bin/env python3
# ==========================================================================
# benches/records.py  long distortion records of the model, transistor checks
# ==========================================================================
import hashlib
import json
import math
import os
import re
import shutil
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.deck import bench_body, run_deck  # noqa: E402
from measure.distortion import (harmonic_distortion, largest_magnitude, line_spectrum, product_levels,  # noqa: E402
                                worst_point)
from measure.model import (PARAMETER_FILE, STEP, compile_model, read_parameters, run_model, settle_time,  # noqa: E402
                           tone_gain)
from measure.table import read_table  # noqa: E402

# fitted runs that make model-figures leaves, corners and samples apart
FITTED = ROOT / "build" / "model_figures"
DOC = ROOT / "doc" / "linearity.rst"
NOMINAL = ("tt", "slow", "fast")
SAMPLES = tuple(f"tt_sample_{number}" for number in range(1, 6))
RANGE_NAMES = ("low", "high")
CUTOFF_HZ = (50e3, 200e3)

# one ngspice or vvp thread a run
WORKERS = 3

# model runs
SMALL_INPUT = 0.01
PERIODS = 4
POINTS_PER_PERIOD = 1024

# linearity sweeps
SWINGS_VPP = (0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
SWING_TONE = 10e3
TONES = ((1e3, 3e3, 10e3, 20e3, 30e3, 50e3), (1e3, 3e3, 10e3, 30e3, 100e3, 200e3))
TONE_VPP = 1.0

# two-tone record
LOW_TONE = 9e3
HIGH_TONE = 11e3
TONE_EACH_VPP = 0.5
MODEL_RESOLUTION = 100.0
FILTER_RESOLUTION = 1e3
FILTER_SETTLE = 300e-6
# settling of the hd3 bench before the periods that a tone's spectrum takes
TONE_SETTLE = 100e-6
PRODUCTS = (
    ("2 f1 - f2", (2, -1)),
    ("2 f2 - f1", (-1, 2)),
    ("3 f1 - 2 f2", (3, -2)),
    ("3 f2 - 2 f1", (-2, 3)),
    ("f2 - f1", (-1, 1)),
    ("f1 + f2", (1, 1)),
    ("3 f1", (3, 0)),
    ("2 f1 + f2", (2, 1)),
    ("f1 + 2 f2", (1, 2)),
    ("3 f2", (0, 3)),
)
SPECTRUM_TOP = 100e3

# the nominal fits' a2 residue and the model's printed digits lie below this
RESIDUE_DBC = -130.0

# hd3.sp drives 0.255 vpp a side at 10 kHz, which gives about vpp at the output
BENCH_TONE = 10e3


# ==========================================================================
# Checks and working folders
# ==========================================================================

def check_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise MeasureError(f"missing tool: {', '.join(missing)}")


def fitted_file(run, name):
    path = FITTED / ("samples" if "_sample_" in run else "corners") / "spec" / "model_figures" / run / name
    if not path.is_file():
        raise MeasureError(f"{path}: missing, so fitted run {run} cannot be used "
                           f"(make model-figures writes it)")
    return path


def check_banks(run):
    """Fail when a fitted run saw other integrating capacitor banks than cells/filter_core.spice holds.

    The transistor decks read the core from the working tree, while the fit
    keeps the bank sizes of its own time in its node decks.
    """
    core = (ROOT / "cells" / "filter_core.spice").read_text()
    for node, instance in (("x", "xc1"), ("y", "xc2")):
        now = re.search(rf"^{instance}\s.*\scap_bank\s+(.+)$", core, re.MULTILINE)
        fitted = re.search(r"^xbank\s.*\scap_bank\s+(.+)$", fitted_file(run, f"node_{node}_r0.sp").read_text(),
                           re.MULTILINE)
        if not (now and fitted):
            raise MeasureError(f"no cap_bank sizes of {instance} in cells/filter_core.spice or fitted run {run}")
        if now.group(1).split() != fitted.group(1).split():
            raise MeasureError(f"fitted run {run} has {instance} at '{fitted.group(1).strip()}', cells/filter_core.spice "
                               f"at '{now.group(1).strip()}', so the model bench must run again first")


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:10]


def marked_block(text, mode):
    begin, end = f".. make {mode}: begin\n", f".. make {mode}: end\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"{os.path.relpath(DOC, ROOT)}: needs exactly one '{begin.strip()}' before one '{end.strip()}'")
    head = text[:text.index(begin) + len(begin)]
    sections = re.findall(r"^(\d+)\. \S.*\n=+$", head, re.MULTILINE)
    if not sections:
        raise MeasureError(f"{os.path.relpath(DOC, ROOT)}: no numbered section above the {mode} block")
    return head, text[text.index(end):], sections[-1]


def write_block(mode, body):
    head, tail, _ = marked_block(DOC.read_text(), mode)
    DOC.write_text(head + "\n" + body.rstrip() + "\n\n" + tail)


class Model:
    """One fitted run, compiled in a working folder of its own."""

    def __init__(self, run, out):
        source = fitted_file(run, PARAMETER_FILE)
        self.run = run
        self.directory = out / run
        self.directory.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, self.directory / PARAMETER_FILE)
        self.values = read_parameters(str(self.directory / PARAMETER_FILE))
        self.digest = digest(self.directory / PARAMETER_FILE)
        self.binary = compile_model(str(self.directory))

    def gain(self, frequency, range_value):
        name = f"gain_r{range_value}_{frequency:.0f}"
        settle = settle_time(CUTOFF_HZ[range_value] / 2)
        gain = tone_gain(self.binary, str(self.directory), name, frequency, SMALL_INPUT, settle, 2, range_value)
        if not gain > 0:
            raise MeasureError(f"model {self.run}: no gain at {frequency:g} Hz")
        return gain

    def tone(self, name, frequency, amplitude, range_value):
        settle = settle_time(CUTOFF_HZ[range_value] / 2)
        every = max(1, int(1 / (frequency * STEP * POINTS_PER_PERIOD)))
        data = run_model(self.binary, str(self.directory), name, freq=frequency, amp=amplitude, range=range_value,
                         start=settle, stop=settle + 1.05 * PERIODS / frequency, every=every)
        if not np.all(np.isfinite(data)):
            # beyond the fitted input range the polynomial cells can run away
            return {"hd2": math.nan, "hd3": math.nan, "vpp": math.nan, "diverged": True}
        hd2, hd3, fundamental = harmonic_distortion(data[:, 0], data[:, 2], frequency, PERIODS)
        return {"hd2": hd2, "hd3": hd3, "vpp": 2 * fundamental}

    def two_tone(self, name, amplitudes, resolution, products):
        settle = settle_time(CUTOFF_HZ[0] / 2)
        data = run_model(self.binary, str(self.directory), name, freq=LOW_TONE, amp=amplitudes[0], freq2=HIGH_TONE,
                         amp2=amplitudes[1], range=0, start=settle, stop=settle + 1.02 / resolution, every=10)
        return data, product_levels(data[:, 0], data[:, 2], LOW_TONE, HIGH_TONE, resolution, products)


# ==========================================================================
# Transistor filter
# ==========================================================================

def hd3_body(name):
    """benches/hd3.sp without its title and end, writing its table to name.txt."""
    return bench_body(str(ROOT), "hd3.sp", {"hd3_out.txt": f"{name}.txt"})


def replace_once(text, pattern, new, what):
    text, count = re.subn(pattern, lambda match: new, text, flags=re.MULTILINE)
    if count != 1:
        raise MeasureError(f"benches/hd3.sp: {what} found {count} times, once expected")
    return text


def set_stop(body, stop):
    """The hd3 bench's transient run to stop, in steps of 0.2 us."""
    return replace_once(body, r"^tran \S+ \S+ 0 \S+$", f"tran 0.2u {stop * 1e6:.0f}u 0 0.2u", "the tran line")


def filter_run(run, folder, name, title, body, settings):
    """One whole-filter transient on a fitted run's corner header and cells."""
    folder.mkdir(parents=True, exist_ok=True)
    for part in ("header.spice", "cells.spice"):
        shutil.copy(fitted_file(run, part), folder / part)
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)\s*$", (folder / "header.spice").read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"fitted run {run}: header.spice sets no vdd")
    vdd = found.group(1)
    lines = "".join(f".param {key} = {value}\n" for key, value in settings.items())
    text = (f"* {title}\n.include {folder / 'header.spice'}\n.param vdd = {vdd}\n"
            f".include {folder / 'cells.spice'}\n{body}\n.param vdd = {vdd}\n{lines}.end\n")

    # the kit's PSP models are compiled OSDI files, which ngspice loads from its start-up file
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise MeasureError("no OSDI models of ihp-sg13g2 under PDK_ROOT")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                                                  "set numdgt=10"] + [f"osdi {path}" for path in osdi]) + "\n")

    start = time.monotonic()
    run_deck(str(folder), str(ROOT), name, text, own_init=True)
    return read_table(str(folder / f"{name}.txt"), 2), time.monotonic() - start


def filter_gain(run, frequency, range_value=0):
    """Differential gain of the transistor filter at frequency, from the model bench's ac run."""
    name = f"filter_ac_r{range_value}.txt"
    table = read_table(str(fitted_file(run, name)), 2)
    if not table[0, 0] <= frequency <= table[-1, 0]:
        raise MeasureError(f"fitted run {run}: {name} does not reach {frequency:g} Hz")
    return 10 ** (np.interp(math.log10(frequency), np.log10(table[:, 0]), table[:, 1]) / 20)


def drive(body, tones):
    """hd3.sp body with each input source replaced by series sources of the given tones.

    tones holds (frequency, differential peak) pairs, split equally on both sides.
    """
    for side, sign in (("p", 1), ("n", -1)):
        node = f"drive{side}"
        lines = []
        for index, (frequency, peak) in enumerate(tones):
            following = "VCM" if index == len(tones) - 1 else f"tone{side}{index}"
            offset = "dc {incm} " if index == 0 else ""
            level = "{incm}" if index == 0 else "0"
            lines.append(f"vin{side}{index or ''} {node} {following} {offset}sin({level} {sign * peak / 2:.6g} "
                         f"{frequency:.0f})")
            node = following
        body = replace_once(body, rf"^vin{side} .*$", "\n".join(lines), f"the vin{side} source")
    return body


def filter_tone(run, folder, tone, vpp, range_value=0):
    name = f"hd3_r{range_value}_{tone / 1e3:g}k"
    body = hd3_body(name)
    settings = {"range_sel": range_value}

    # away from the bench's own tone the drive is set from the transistors' ac gain
    if tone == BENCH_TONE:
        settings["vpp"] = f"{vpp:g}"
    else:
        body = drive(body, [(tone, vpp / 2 / filter_gain(run, tone, range_value))])
    body = set_stop(body, TONE_SETTLE + PERIODS / tone)
    data, seconds = filter_run(run, folder, name, f"linearity record, whole filter at {run}, {tone / 1e3:g} kHz, "
                               f"{vpp:g} Vpp, {RANGE_NAMES[range_value]} range", body, settings)
    hd2, hd3, fundamental = harmonic_distortion(data[:, 0], data[:, 1], tone, PERIODS)
    return {"hd2": hd2, "hd3": hd3, "vpp": 2 * fundamental, "seconds": seconds}


def filter_two_tone(run, folder):
    name = "two_tone"
    body = drive(hd3_body(name), [(tone, TONE_EACH_VPP / 2 / filter_gain(run, tone)) for tone in (LOW_TONE, HIGH_TONE)])
    stop = FILTER_SETTLE + 1 / FILTER_RESOLUTION
    body = set_stop(body, stop)
    return filter_run(run, folder, name, f"spectrum record, whole filter at {run}, two tones, low range", body,
                      {"range_sel": 0})


# ==========================================================================
# Tables
# ==========================================================================

def dbc(value):
    if math.isnan(value):
        return "diverged"
    return f"{value:.1f}" if value >= RESIDUE_DBC else f"< {RESIDUE_DBC:.0f}"


def difference(model, transistor):
    if math.isnan(model) or math.isnan(transistor):
        return "n/a"
    return f"{model - transistor:+.1f}" if min(model, transistor) >= RESIDUE_DBC else "n/a"


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def table(header, rows):
    """A simple reStructuredText table, columns as wide as their widest entry."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def heading(number, title):
    text = f"{number} {title}"
    return f"{text}\n{'-' * len(text)}"


def point_label(point):
    return f"{point['run']}, {point['range']}, {point['tone'] / 1e3:g} kHz, {point['target']:g} Vpp"


# ==========================================================================
# Linearity
# ==========================================================================

def linearity():
    started = time.monotonic()
    check_tools("iverilog", "vvp", "ngspice")
    section = marked_block(DOC.read_text(), "linearity")[2]

    # the mismatch sample with the largest second-order term
    a2 = {}
    for run in SAMPLES:
        values = read_parameters(str(fitted_file(run, PARAMETER_FILE)))
        a2[run] = values[f"A2_CODE{values['TRIM_CODE']}"]
    sample = largest_magnitude(a2)
    for run in NOMINAL + (sample,):
        fitted_file(run, PARAMETER_FILE)
        check_banks(run)
    for run in ("tt", sample):
        for part in ("header.spice", "cells.spice"):
            fitted_file(run, part)
    fitted_file("tt", "filter_ac_r0.txt")

    out = ROOT / "build" / "linearity"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            # transistor points first, the longest runs
            checks = [
                ("tt", 0, SWING_TONE, 2.0),
                ("tt", 0, 30e3, TONE_VPP),
                (sample, 0, SWING_TONE, 2.0),
            ]
            transistor_runs = [pool.submit(filter_tone, run, out / "transistors" / run, tone, vpp, range_value)
                               for run, range_value, tone, vpp in checks]

            models = {run: Model(run, out) for run in NOMINAL + (sample,)}

            # gains at every tone of the sweeps
            gains = {}
            for run, model in models.items():
                for range_value in (0, 1):
                    for frequency in set(TONES[range_value]) | {CUTOFF_HZ[range_value] / 50, SWING_TONE}:
                        gains[run, range_value, frequency] = pool.submit(model.gain, frequency, range_value)
            gains = {key: future.result() for key, future in gains.items()}

            # swing and tone sweeps
            futures = []
            for run, model in models.items():
                for range_value in (0, 1):
                    passband = gains[run, range_value, CUTOFF_HZ[range_value] / 50]
                    for vpp in SWINGS_VPP:
                        point = {"sweep": "swing", "run": run, "range": RANGE_NAMES[range_value],
                                 "tone": SWING_TONE, "target": vpp}
                        futures.append((point, pool.submit(model.tone, f"swing_r{range_value}_{vpp:g}", SWING_TONE,
                                                           vpp / 2 / passband, range_value)))
                    for tone in TONES[range_value]:
                        point = {"sweep": "tone", "run": run, "range": RANGE_NAMES[range_value],
                                 "tone": tone, "target": TONE_VPP}
                        futures.append((point, pool.submit(model.tone, f"tone_r{range_value}_{tone:.0f}", tone,
                                                           TONE_VPP / 2 / gains[run, range_value, tone],
                                                           range_value)))
            points = [dict(point, **future.result()) for point, future in futures]

            # model at the output swing that the transistors gave
            compared = []
            for (run, range_value, tone, vpp), future in zip(checks, transistor_runs):
                transistor = future.result()
                model = models[run].tone(f"check_r{range_value}_{tone:.0f}", tone,
                                         transistor["vpp"] / 2 / gains[run, range_value, tone], range_value)
                compared.append(({"run": run, "range": RANGE_NAMES[range_value], "tone": tone, "target": vpp},
                                 transistor, model))
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    (out / "points.json").write_text(json.dumps({"points": points, "compared": compared, "a2": a2}, indent=1))
    seconds = time.monotonic() - started
    write_block("linearity", linearity_text(section, models, sample, a2, points, compared, seconds))
    print(f"linearity: {len(points)} model points and {len(compared)} transistor points in {seconds:.0f} s, "
          f"written to {os.path.relpath(DOC, ROOT)}")
    return 0


def linearity_text(section, models, sample, a2, points, compared, seconds):
    trim = models["tt"].values["TRIM_CODE"]
    diverged = [point for point in points if point.get("diverged")]
    settled = [point for point in points if not point.get("diverged")]
    nominal = [point for point in settled if point["run"] in NOMINAL]
    at_sample = [point for point in settled if point["run"] == sample]

    def select(sweep, run, range_name):
        return [point for point in points if point["sweep"] == sweep and point["run"] == run
                and point["range"] == range_name]

    # fitted runs
    blocks = [heading(f"{section}.1", "Fitted runs")]
    blocks.append(paragraph(
        f"Every model figure below comes from one of the fitted runs in the table below, compiled from a copy "
        f"of its parameter file in build/linearity/. The parameters column gives the start of the file's "
        f"SHA-256, which identifies the fit. The trim code is {trim}, the committed one."))
    blocks.append(table(["Fitted run", "Parameters", "AVDD (V)", f"A2_CODE{trim} (1/V)", f"A3_CODE{trim} (1/V²)"],
                        [[model.run, model.digest, f"{model.values['VDD_FIT']:g}",
                          f"{model.values[f'A2_CODE{trim}']:.2e}", f"{model.values[f'A3_CODE{trim}']:.4g}"]
                         for model in models.values()]))
    rest = [run for run in a2 if run != sample]
    values = ", ".join(f"{a2[run]:.2e}" for run in rest[:-1]) + f" and {a2[rest[-1]]:.2e}"
    names = ", ".join(run.rsplit("_", 1)[-1] for run in rest[:-1]) + f" and {rest[-1].rsplit('_', 1)[-1]}"
    blocks.append(paragraph(
        f"The matched model has no second harmonic, because a2 is fitted from mismatch alone and the nominal "
        f"fits hold only a numerical residue. Of the five mismatch samples at tt, {sample} has the largest "
        f"magnitude of A2_CODE{trim}, {a2[sample]:.2e} /V against {values} /V for samples {names}, so its "
        f"columns below stand for the mismatched filter. The model applies this a2 to all four cells alike."))

    # swing
    blocks.append(heading(f"{section}.2", "Distortion against output swing"))
    blocks.append(paragraph(
        f"HD3 of the model against differential output swing at {SWING_TONE / 1e3:g} kHz is given in the table "
        f"below, in dBc, for the nominal fitted runs in both ranges. The input amplitude of each point is the "
        f"swing over the model's own passband gain, taken at a fiftieth of the cutoff."))
    blocks.append(table(["Swing (Vpp)"] + [f"{run}, {name}" for run in NOMINAL for name in RANGE_NAMES],
                        [[f"{vpp:g}"] + [dbc(select("swing", run, name)[index]["hd3"])
                                         for run in NOMINAL for name in RANGE_NAMES]
                         for index, vpp in enumerate(SWINGS_VPP)]))
    if diverged:
        blocks.append(paragraph(
            f"The model ran away at {len(diverged)} point{'s' * (len(diverged) > 1)} "
            f"({'; '.join(point_label(point) for point in diverged)}), where the input lies beyond the range over "
            f"which the cells' polynomial is fitted. Those points are printed as diverged and left out of the "
            f"worst points below."))
    blocks.append(paragraph(
        f"HD3 and HD2 of the model at the mismatch sample {sample} are given in the table below, in dBc, at "
        f"the same points."))
    blocks.append(table(["Swing (Vpp)"] + [f"{figure}, {name}" for name in RANGE_NAMES for figure in ("HD3", "HD2")],
                        [[f"{vpp:g}"] + [dbc(select("swing", sample, name)[index][figure])
                                         for name in RANGE_NAMES for figure in ("hd3", "hd2")]
                         for index, vpp in enumerate(SWINGS_VPP)]))

    # frequency
    blocks.append(heading(f"{section}.3", "Distortion against frequency"))
    blocks.append(paragraph(
        f"The model's distortion at {TONE_VPP:g} Vpp differential output from 1 kHz to the cutoff is given in "
        f"the two tables below, in dBc. The input amplitude of each point is the swing over the model's own "
        f"gain at that tone, so the output holds {TONE_VPP:g} Vpp up to the cutoff."))
    for range_value, name in enumerate(RANGE_NAMES):
        blocks.append(paragraph(f"The {name} range ({CUTOFF_HZ[range_value] / 1e3:g} kHz cutoff) gives the "
                                f"figures below."))
        blocks.append(table(["Tone (kHz)"] + [f"{run} HD3" for run in NOMINAL] + [f"{sample} HD3", f"{sample} HD2"],
                            [[f"{tone / 1e3:g}"] + [dbc(select("tone", run, name)[index]["hd3"]) for run in NOMINAL]
                             + [dbc(select("tone", sample, name)[index][figure]) for figure in ("hd3", "hd2")]
                             for index, tone in enumerate(TONES[range_value])]))

    # worst points
    blocks.append(heading(f"{section}.4", "Worst points"))
    blocks.append(paragraph("The highest figure of each sweep is given in the table below, all from the model."))
    rows = []
    for sweep, title in (("swing", "swing"), ("tone", "frequency")):
        for figure, group, about in (("hd3", nominal, "tt, slow, fast"), ("hd3", at_sample, sample),
                                     ("hd2", at_sample, sample)):
            worst = worst_point([point for point in group if point["sweep"] == sweep], figure)
            rows.append([title, figure.upper(), about, dbc(worst[figure]), point_label(worst)])
        if sweep == "swing":
            worst = worst_point([point for point in nominal if point["sweep"] == sweep and point["target"] == 1.0],
                                "hd3")
            rows.append([title, "HD3", "tt, slow, fast at 1 Vpp", dbc(worst["hd3"]), point_label(worst)])
    blocks.append(table(["Sweep", "Figure", "Fitted runs", "dBc", "Point (run, range, tone, swing)"], rows))
    residue = worst_point(nominal, "hd2")["hd2"]
    deviation = max(abs(point["vpp"] / point["target"] - 1) for point in settled)
    blocks.append(paragraph(
        f"HD2 of the nominal runs stays at or below {residue:.0f} dBc, the fit's residue, and figures below "
        f"{RESIDUE_DBC:.0f} dBc are printed as that bound. The output swing of every model point lies within "
        f"{100 * deviation:.2f} % of its target."))

    # transistors
    blocks.append(heading(f"{section}.5", "Transistor points"))
    runtimes = [f"{transistor['seconds']:.0f}" for _, transistor, _ in compared]
    blocks.append(paragraph(
        f"Each transistor point below is a transient of the whole filter with the extracted gm_cell and every "
        f"other block on its schematic, on the corner header and cells of the fitted run named, driven through "
        f"the fixture's 1 kOhm source resistors. The model is run again at the output swing that the "
        f"transistors gave, and the difference is the model's figure less the transistors'. The transients "
        f"took {', '.join(runtimes[:-1])} and {runtimes[-1]} s, and ``make linearity`` took {seconds:.0f} s in all "
        f"on {WORKERS} cores."))
    rows = []
    for point, transistor, model in compared:
        for figure in ("hd3", "hd2"):
            rows.append([point_label(point), f"{transistor['vpp']:.3f}", figure.upper(), dbc(transistor[figure]),
                         dbc(model[figure]), difference(model[figure], transistor[figure])])
    blocks.append(table(["Point (run, range, tone, target)", "Output (Vpp)", "Figure", "Transistors (dBc)",
                         "Model (dBc)", "Difference (dB)"], rows))
    return "\n\n".join(blocks)


# ==========================================================================
# Two-tone spectrum
# ==========================================================================

def spectrum():
    started = time.monotonic()
    check_tools("iverilog", "vvp", "ngspice")
    section = marked_block(DOC.read_text(), "spectrum")[2]
    for part in (PARAMETER_FILE, "header.spice", "cells.spice", "filter_ac_r0.txt"):
        fitted_file("tt", part)
    check_banks("tt")
    out = ROOT / "build" / "spectrum"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    pairs = [pair for _, pair in PRODUCTS]

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        try:
            transistor_run = pool.submit(filter_two_tone, "tt", out / "transistors" / "tt")
            model = Model("tt", out)
            gains = [pool.submit(model.gain, tone, 0) for tone in (LOW_TONE, HIGH_TONE)]
            gains = [future.result() for future in gains]
            amplitudes = [TONE_EACH_VPP / 2 / gain for gain in gains]
            record, (low, high, levels) = model.two_tone("two_tone_long", amplitudes, MODEL_RESOLUTION, pairs)

            transistor_data, seconds = transistor_run.result()
            t_low, t_high, t_levels = product_levels(transistor_data[:, 0], transistor_data[:, 1], LOW_TONE,
                                                     HIGH_TONE, FILTER_RESOLUTION, pairs)
            matched = [t_low / gains[0], t_high / gains[1]]
            _, (m_low, m_high, m_levels) = model.two_tone("two_tone_check", matched, FILTER_RESOLUTION, pairs)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # largest line apart from the tones and the listed products
    frequency, amplitude = line_spectrum(record[:, 0], record[:, 2], MODEL_RESOLUTION, SPECTRUM_TOP)
    with open(out / "model_spectrum.txt", "w") as handle:
        for line, value in zip(frequency, amplitude):
            if line <= SPECTRUM_TOP:
                handle.write(f"{line:.1f} {value:.6e}\n")
    named = {LOW_TONE, HIGH_TONE} | {abs(m * LOW_TONE + n * HIGH_TONE) for m, n in pairs}
    others = [(value, line) for line, value in zip(frequency, amplitude)
              if 0 < line <= SPECTRUM_TOP and min(abs(line - known) for known in named) > MODEL_RESOLUTION / 2]
    other_value, other_line = max(others)

    seconds_total = time.monotonic() - started
    write_block("spectrum", spectrum_text(section, model, low, high, levels, other_line,
                                          20 * math.log10(other_value / low), (t_low, t_high, t_levels),
                                          (m_low, m_high, m_levels), seconds, seconds_total))
    print(f"spectrum: IM3 {levels[(2, -1)]:.1f} and {levels[(-1, 2)]:.1f} dBc in the model, "
          f"{t_levels[(2, -1)]:.1f} and {t_levels[(-1, 2)]:.1f} dBc in the transistors, "
          f"{seconds_total:.0f} s, written to {os.path.relpath(DOC, ROOT)}")
    return 0


def spectrum_text(section, model, low, high, levels, other_line, other_dbc, transistor, matched, seconds, total):
    t_low, t_high, t_levels = transistor
    m_low, m_high, m_levels = matched

    def frequency(pair):
        return f"{abs(pair[0] * LOW_TONE + pair[1] * HIGH_TONE) / 1e3:g}"

    blocks = [heading(f"{section}.1", "Model record")]
    blocks.append(paragraph(
        f"The model of fitted run tt ({model.digest}) is driven with two tones of {LOW_TONE / 1e3:g} kHz (f1) and "
        f"{HIGH_TONE / 1e3:g} kHz (f2) in the low range, each set to {TONE_EACH_VPP:g} Vpp differential output "
        f"from the model's own gain at its frequency. The record is {1e3 / MODEL_RESOLUTION:g} ms long after the "
        f"filter has settled, so the lines lie {MODEL_RESOLUTION:g} Hz apart and both tones make whole periods "
        f"in it. The tones came out at {2 * low:.4f} and {2 * high:.4f} Vpp. The lines of the model's spectrum "
        f"are given in the table below in dBc of f1."))
    blocks.append(table(["Line", "Frequency (kHz)", "Model (dBc)"],
                        [[name, frequency(pair), dbc(levels[pair])] for name, pair in PRODUCTS]))
    if other_dbc >= RESIDUE_DBC:
        other = (f"The largest line up to {SPECTRUM_TOP / 1e3:g} kHz apart from the tones and the lines above is "
                 f"{dbc(other_dbc)} dBc at {other_line / 1e3:g} kHz.")
    else:
        other = (f"No other line up to {SPECTRUM_TOP / 1e3:g} kHz apart from the tones and the lines above reaches "
                 f"{RESIDUE_DBC:.0f} dBc.")
    blocks.append(paragraph(
        f"IM3 is {dbc(levels[(2, -1)])} dBc at 2 f1 - f2 and {dbc(levels[(-1, 2)])} dBc at 2 f2 - f1. {other} "
        f"The whole spectrum is written to build/spectrum/model_spectrum.txt, and ``make spectrum`` took "
        f"{total:.0f} s."))

    blocks.append(heading(f"{section}.2", "Transistor point"))
    blocks.append(paragraph(
        f"The whole filter with the extracted gm_cell, on the corner header and cells of fitted run tt, is driven "
        f"with the same two tones through the fixture's 1 kOhm source resistors, each set to {TONE_EACH_VPP:g} "
        f"Vpp output from the transistors' own ac gain. The spectrum is taken over {1e3 / FILTER_RESOLUTION:g} ms "
        f"after {FILTER_SETTLE * 1e6:.0f} us of settling, with lines {FILTER_RESOLUTION / 1e3:g} kHz apart, and "
        f"the transient took {seconds:.0f} s. The tones came out at {2 * t_low:.4f} and {2 * t_high:.4f} Vpp. "
        f"The model is run again at these output tones ({2 * m_low:.4f} and {2 * m_high:.4f} Vpp) over the same "
        f"span. The table below gives both in dBc of f1, with the model's figure less the transistors'."))
    blocks.append(table(["Line", "Frequency (kHz)", "Transistors (dBc)", "Model (dBc)", "Difference (dB)"],
                        [[name, frequency(pair), dbc(t_levels[pair]), dbc(m_levels[pair]),
                          difference(m_levels[pair], t_levels[pair])] for name, pair in PRODUCTS]))
    return "\n\n".join(blocks)


# ==========================================================================
# Entry
# ==========================================================================

if __name__ == "__main__":
    modes = {"linearity": linearity, "spectrum": spectrum}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print("usage: records.py linearity|spectrum", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(modes[sys.argv[1]]())
    except (MeasureError, OSError) as error:
        print(f"{sys.argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)
