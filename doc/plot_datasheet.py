#!/usr/bin/env python3
# ==========================================================================
# doc/plot_datasheet.py  generates the datasheet PNGs from sign-off runs
# ==========================================================================
import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

PROJECT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, PROJECT)
from measure import MeasureError  # noqa: E402
from measure.noise import integrated_rms  # noqa: E402
from measure.response import cutoff  # noqa: E402
from measure.table import read_table  # noqa: E402

RUNS = os.path.join(PROJECT, "build", "signoff", "railquietfilter", "spec")
GDS = os.path.join(PROJECT, "build", "gm_cell.gds")
LIMITS = os.path.join(PROJECT, "signoff", "railquietfilter.limits.toml")
CORNERS = os.path.join(PROJECT, "signoff", "corners.toml")

CORNER_ORDER = ("tt", "slow", "fast")
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
RANGE_NAMES = {0: "50 kHz range", 1: "200 kHz range"}
PASSBAND_HZ = 1e3
SUPPLY_HZ = 1e6
NOISE_LOW_HZ = 1e3
NOISE_BAND_HZ = 50e3
DPI = 100

# Figures recomputed here must agree with what the run printed, to the
# printed digits, so a table from another run cannot slip into a plot.
AGREEMENT = 0.01

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
GDS_HEADER = b"\x00\x06\x00\x02"


# ==========================================================================
# Run folders and their figures
# ==========================================================================

def read_values(path):
    """Figures of a values.csv, keyed by row and condition."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            if None in record or record["value"] is None:
                raise MeasureError(f"{path}:{number}: wrong number of columns")
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {record['value']}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{path}:{number}: {value} is no figure")
            values[(record["row"], record["where"])] = value

    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def read_printed(path):
    """Figures that a post script printed as name = number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = PRINTED.match(line)
            if not match:
                continue
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {match.group(2)}") from None

    if not figures:
        raise MeasureError(f"{path}: no figures printed")
    return figures


def printed(path, name):
    figures = read_printed(path)
    if name not in figures:
        raise MeasureError(f"{path}: {name} was not printed")
    return figures[name]


def lookup(values, row, where):
    if (row, where) not in values:
        raise MeasureError(f"values.csv has no figure of {row} at {where}")
    return values[(row, where)]


def agree(measured, reported, what):
    if abs(measured - reported) > AGREEMENT:
        raise MeasureError(f"{what}: {measured:.3f} from the tables against {reported:.3f} reported")


def run_folder(runs, bench, where):
    """Folder of one run, from the condition as values.csv writes it."""
    folder = os.path.join(runs, bench, re.sub(r"[ =]", "_", where))
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such run")
    return folder


def netlist_source(folder):
    """Whether a filter run used the schematic or the extracted gm_cell."""
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise MeasureError(f"{deck}: no such deck")
    with open(deck) as handle:
        if re.search(r"^xdut\s.*\srailquietfilter_sch\s*$", handle.read(), re.MULTILINE | re.IGNORECASE):
            return "schematic"

    cells = os.path.join(folder, "cells.spice")
    if os.path.isfile(cells):
        with open(cells) as handle:
            if "extracted by Magic" in handle.read():
                return "extracted gm_cell"
    return "schematic"


def one_source(folders):
    sources = sorted({netlist_source(folder) for folder in folders})
    return " and ".join(sources)


def run_label(runs, name):
    if os.path.isfile(os.path.join(runs, os.pardir, "report.json")):
        return f"run {name} (signoff run)"
    return f"run {name} (signoff sim)"


def read_toml(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_row(name):
    for row in read_toml(LIMITS).get("spec", []):
        if row.get("name") == name:
            return row
    raise MeasureError(f"{LIMITS}: no row {name}")


def corner_label(name, temp=None):
    corners = {corner["name"]: corner for corner in read_toml(CORNERS).get("corner", [])}
    if name not in corners:
        raise MeasureError(f"{CORNERS}: no corner {name}")
    corner = corners[name]
    temp = corner["temp"] if temp is None else temp
    parts = [] if corner["process"] == name else [corner["process"]]
    parts += [f"{corner['vdd']:.1f} V", f"{temp:g} C"]
    if "res" in corner:
        parts.append(f"passives {corner['res']}")
    return f"{name} ({', '.join(parts)})"


# ==========================================================================
# Supply rejection
# ==========================================================================

def rejection_curve(gain, leak, passband_hz=PASSBAND_HZ):
    """Passband gain at passband_hz less the AVDD-to-output gain, in dB.

    gain and leak are wrdata tables of frequency and dB. The result follows
    the frequencies of the leak table.
    """
    for table in (gain, leak):
        if np.any(np.diff(table[:, 0]) <= 0):
            raise MeasureError("frequency must rise")
    if not gain[0, 0] <= passband_hz <= gain[-1, 0]:
        raise MeasureError(f"{passband_hz:g} Hz lies outside the signal sweep")
    passband = np.interp(np.log10(passband_hz), np.log10(gain[:, 0]), gain[:, 1])
    return leak[:, 0], passband - leak[:, 1]


def worst_at(curves, frequency):
    """Name and value of the curve that is lowest at frequency, on log f."""
    if not curves:
        raise MeasureError("no curves to choose from")

    at = {}
    for name, (frequencies, values) in curves.items():
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise MeasureError(f"{name}: {frequency:g} Hz lies outside its sweep")
        at[name] = float(np.interp(np.log10(frequency), np.log10(frequencies), values))
    name = min(at, key=at.get)
    return name, at[name]


# ==========================================================================
# Inputs of each plot
# ==========================================================================

def load_response(arguments):
    curves = []
    folders = []
    for corner in CORNER_ORDER:
        for range_sel in RANGE_NAMES:
            folder = run_folder(arguments.runs, "ac", f"{corner} range_sel={range_sel}")
            gain = read_table(os.path.join(folder, "ac_gain.txt"), 2)
            phase = read_table(os.path.join(folder, "ac_phase.txt"), 2)
            if gain.shape != phase.shape or not np.allclose(gain[:, 0], phase[:, 0], rtol=1e-9):
                raise MeasureError(f"{folder}: gain and phase tables differ in frequency")
            corner_hz = cutoff(gain[:, 0], gain[:, 1])
            agree(corner_hz / 1e3, printed(os.path.join(folder, "post.log"), "fc_khz"), f"{folder} cutoff")
            curves.append({
                "corner": corner,
                "range_sel": range_sel,
                "frequency": gain[:, 0],
                "gain_db": gain[:, 1],
                "phase_deg": np.degrees(np.unwrap(np.radians(phase[:, 1]))),
                "cutoff_hz": corner_hz,
            })
            folders.append(folder)

    return {
        "curves": curves,
        "labels": {corner: corner_label(corner) for corner in CORNER_ORDER},
        "caption": f"{run_label(arguments.runs, arguments.run)}, {one_source(folders)} netlist",
    }


def load_hd3(arguments):
    values = read_values(os.path.join(arguments.runs, "values.csv"))
    limit = spec_row("hd3")["max"]
    stretch = spec_row("hd3_stretch")["max"]

    series = {}
    folders = []
    for corner in CORNER_ORDER:
        points = []
        for row, where in (("hd3", f"{corner} range_sel=0"),
                           ("hd3_2vpp", f"{corner} range_sel=0 vpp=2"),
                           ("hd3_swing", f"{corner} range_sel=0 vpp=3")):
            reported = lookup(values, row, where)
            folder = run_folder(arguments.runs, "hd3", where)
            log = os.path.join(folder, "post.log")
            agree(printed(log, "hd3_dbc"), reported, f"{folder} HD3")
            points.append((printed(log, "out_vpp"), reported))
            folders.append(folder)
        series[corner] = np.array(points)

    return {
        "series": series,
        "limit": limit,
        "stretch": stretch,
        "labels": {corner: corner_label(corner) for corner in CORNER_ORDER},
        "caption": f"{run_label(arguments.runs, arguments.run)}, {one_source(folders)} netlist, "
                   f"10 kHz tone, 50 kHz range",
    }


def load_noise(arguments):
    row = spec_row("noise")
    corner = row["corners"][0]
    temp = row["at"]["temp"]
    where = f"{corner} range_sel=0 temp={temp}"
    folder = run_folder(arguments.runs, "noise", where)

    gain = read_table(os.path.join(folder, "noise_gain.txt"), 2)
    density = read_table(os.path.join(folder, "noise_density.txt"), 2)
    band = max(NOISE_BAND_HZ, cutoff(gain[:, 0], gain[:, 1]))
    total = integrated_rms(density[:, 0], density[:, 1], NOISE_LOW_HZ, band) * 1e6
    agree(total, printed(os.path.join(folder, "post.log"), "vn_uvrms"), f"{folder} noise")
    values = read_values(os.path.join(arguments.runs, "values.csv"))
    agree(total, lookup(values, "noise", where), f"{folder} noise")

    return {
        "frequency": density[:, 0],
        "density": density[:, 1],
        "band": (NOISE_LOW_HZ, band),
        "total_uvrms": total,
        "limit": row["max"],
        "caption": f"{run_label(arguments.runs, arguments.run)}, {netlist_source(folder)} netlist, "
                   f"{corner_label(corner, temp)}",
    }


def load_supply(arguments):
    row = spec_row("supply_rejection")
    values = read_values(os.path.join(arguments.runs, "values.csv"))

    panels = {}
    folders = []
    for range_sel in row["at"]["range_sel"]:
        curves = {}
        for sample in range(1, row["samples"] + 1):
            where = f"tt range_sel={range_sel} sample {sample}"
            folder = run_folder(arguments.runs, "supply", where)
            gain = read_table(os.path.join(folder, "supply_gain.txt"), 2)
            leak = read_table(os.path.join(folder, "supply_rejection.txt"), 2)
            curves[sample] = rejection_curve(gain, leak)
            _, at_supply = worst_at({sample: curves[sample]}, SUPPLY_HZ)
            agree(at_supply, lookup(values, "supply_rejection", where), f"{folder} rejection")
            folders.append(folder)
        panels[range_sel] = {"curves": curves, "worst": worst_at(curves, SUPPLY_HZ)}

    return {
        "panels": panels,
        "limit": row["min"],
        "caption": f"{run_label(arguments.runs, arguments.run)}, {one_source(folders)} netlist, "
                   f"{row['samples']} mismatch samples a range at {corner_label('tt')}",
    }


def load_layout(arguments):
    if not os.path.isfile(arguments.gds):
        raise MeasureError(f"{arguments.gds}: no such file, make layout draws it")
    with open(arguments.gds, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise MeasureError(f"{arguments.gds}: not a GDS stream")
    return {"gds": arguments.gds}


# ==========================================================================
# Drawing
# ==========================================================================

def titled(axes, title, caption):
    axes.set_title(f"{title}\n{caption}", fontsize=9)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def draw_response(pyplot, data, path):
    figure, (magnitude, phase) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 6.0))
    styles = {0: "-", 1: "--"}
    for curve in data["curves"]:
        label = (f"{data['labels'][curve['corner']]}, {RANGE_NAMES[curve['range_sel']]}, "
                 f"fc {curve['cutoff_hz'] / 1e3:.1f} kHz")
        style = dict(color=CORNER_COLOURS[curve["corner"]], linestyle=styles[curve["range_sel"]], linewidth=1.2)
        magnitude.semilogx(curve["frequency"], curve["gain_db"], label=label, **style)
        magnitude.plot([curve["cutoff_hz"]], [curve["gain_db"][0] - 3], marker="o", markersize=3,
                       color=style["color"])
        phase.semilogx(curve["frequency"], curve["phase_deg"], **style)

    magnitude.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    magnitude.text(0.99, -2.5, "-3 dB", transform=magnitude.get_yaxis_transform(), fontsize=7, color="grey",
                   ha="right", va="bottom")
    magnitude.set_ylim(-60, 5)
    magnitude.set_ylabel("gain (dB)")
    magnitude.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=7, loc="lower left", title="cutoff marked by a dot", title_fontsize=7)
    titled(magnitude, "Differential gain and phase, both ranges", data["caption"])

    lowest = min(curve["phase_deg"].min() for curve in data["curves"])
    phase.set_yticks(np.arange(90 * np.floor(lowest / 90), 1, 90))
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def draw_hd3(pyplot, data, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    for corner, points in data["series"].items():
        axes.plot(points[:, 0], points[:, 1], marker="o", markersize=4, color=CORNER_COLOURS[corner],
                  label=data["labels"][corner])

    axes.axhline(data["limit"], color="red", linewidth=0.8, linestyle="--",
                 label=f"specification limit at 1 Vpp ({data['limit']:g} dBc)")
    axes.axhline(data["stretch"], color="red", linewidth=0.8, linestyle=":",
                 label=f"stretch goal at 1 Vpp ({data['stretch']:g} dBc)")
    axes.set_xticks([1, 2, 3])
    axes.set_xlabel("differential output swing (Vpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    titled(axes, "HD3 against output swing", data["caption"])
    save(figure, path)


def draw_noise(pyplot, data, path):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.loglog(data["frequency"], data["density"] * 1e9, color="tab:blue", linewidth=1.2)
    low, high = data["band"]
    axes.axvspan(low, high, color="tab:blue", alpha=0.08)
    axes.text(0.03, 0.05,
              f"{data['total_uvrms']:.1f} uVrms from {low / 1e3:g} kHz to {high / 1e3:.3g} kHz\n"
              f"specification limit {data['limit']:g} uVrms",
              transform=axes.transAxes, ha="left", va="bottom", fontsize=8,
              bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    titled(axes, "Differential output noise, 50 kHz range", data["caption"])
    save(figure, path)


def draw_supply(pyplot, data, path):
    figure, panels = pyplot.subplots(1, 2, sharey=True, figsize=(7.2, 4.0))
    for axes, (range_sel, panel) in zip(panels, data["panels"].items()):
        worst, value = panel["worst"]
        for sample, (frequency, rejection) in panel["curves"].items():
            if sample != worst:
                axes.semilogx(frequency, rejection, color="grey", linewidth=0.6, alpha=0.6)
        frequency, rejection = panel["curves"][worst]
        axes.semilogx(frequency, rejection, color="tab:red", linewidth=1.4,
                      label=f"worst, sample {worst}: {value:.1f} dB at 1 MHz")
        axes.plot([SUPPLY_HZ], [value], marker="o", color="tab:red", markersize=4)
        axes.axhline(data["limit"], color="red", linewidth=0.8, linestyle="--",
                     label=f"specification limit at 1 MHz ({data['limit']:g} dB)")
        axes.axvline(SUPPLY_HZ, color="grey", linewidth=0.6, linestyle=":")
        axes.set_title(RANGE_NAMES[range_sel], fontsize=9)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=7, loc="upper left")

    # headroom above the curves keeps the legends clear of the grey samples
    lowest, highest = panels[0].get_ylim()
    panels[0].set_ylim(min(lowest, data["limit"] - 5), highest + 12)
    panels[0].set_ylabel("passband gain over AVDD gain (dB)")
    figure.suptitle(f"Supply rejection under mismatch\n{data['caption']}", fontsize=9)
    save(figure, path)


def draw_layout(pyplot, data, path):
    sys.path.insert(0, os.path.join(PROJECT, "doc"))
    try:
        import plot_layout
    except ImportError as error:
        raise MeasureError(f"the layout view needs the klayout module: {error}") from None
    if plot_layout.main([data["gds"], path]) != 0:
        raise MeasureError(f"{path}: the layout view failed")


class Plot:
    def __init__(self, load, draw, png):
        self.load, self.draw, self.png = load, draw, png


PLOTS = {
    "response": Plot(load_response, draw_response, "frequency_response.png"),
    "hd3": Plot(load_hd3, draw_hd3, "hd3_swing.png"),
    "noise": Plot(load_noise, draw_noise, "noise_density.png"),
    "supply": Plot(load_supply, draw_supply, "supply_rejection.png"),
    "layout": Plot(load_layout, draw_layout, "gm_cell_layout.png"),
}


def import_pyplot():
    try:
        import matplotlib
    except ImportError:
        raise MeasureError("matplotlib is not installed, so no plot can be drawn") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


# ==========================================================================
# Command line
# ==========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plot_datasheet.py")
    parser.add_argument("runs", nargs="?", default=RUNS, help="spec folder of a sign-off run")
    parser.add_argument("--run", default="R1", help="name of the run in the datasheet")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--out", default=os.path.join(PROJECT, "doc"))
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), default=list(PLOTS))
    arguments = parser.parse_args(argv)

    # every input is read before any PNG is written, so a missing or garbled
    # one never leaves a mix of old and new plots behind
    loaded = {}
    failures = []
    for name in arguments.only:
        try:
            loaded[name] = PLOTS[name].load(arguments)
        except (MeasureError, OSError, ValueError) as error:
            failures.append(f"{name}: {error}")
    if failures:
        for failure in failures:
            print(f"plot_datasheet: {failure}", file=sys.stderr)
        print("plot_datasheet: no PNG written", file=sys.stderr)
        return 1

    pyplot = None
    if any(name != "layout" for name in arguments.only):
        try:
            pyplot = import_pyplot()
        except MeasureError as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            return 1

    for name in arguments.only:
        path = os.path.join(arguments.out, PLOTS[name].png)
        try:
            PLOTS[name].draw(pyplot, loaded[name], path)
        except MeasureError as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            return 1
        if pyplot is not None:
            pyplot.close("all")
        print(f"{os.path.relpath(path)}  {os.path.getsize(path) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
