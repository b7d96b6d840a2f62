#!/usr/bin/env python3
# ==========================================================================
# benches/mismatch.py  filter HD3 over mismatch, by device group and corner
# ==========================================================================
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.notes import list_table, paragraph, simulate, write_section  # noqa: E402
from measure.statistics import distribution, read_printed_samples, read_sample_values  # noqa: E402

OUT = ROOT / "build" / "mismatch"
NOTES = ROOT / "doc" / "design_notes.rst"
COPIED = ("cells", "benches", "params", "measure", "signoff", "build/gm_cell.gds")
DEVICE = re.compile(r"^(x\S+)\s.*\b(sg13_hv_pmos|sg13_hv_nmos|cap_cmim|rppd)\b", re.IGNORECASE)

# ==========================================================================
# Device groups
# ==========================================================================

# Each group keeps its mismatch draw and every other device gets mm_ok=0. An
# instance with mm_ok=0 takes no random number, so the instances after it take
# other draws than in the run with every device. Only the blocks that come
# first in the netlist (bias, then the replica) keep the draws of that run.
GROUPS = {
    "all":         ("every device", {"*": r".*"}),
    "vsc":         ("VSC units", {"gm_cell": r"xmv[pn]\d"}),
    "csc":         ("CSC units", {"gm_cell": r"xmc[pn]\d"}),
    "tail":        ("CSC tail", {"gm_cell": r"xmt1"}),
    "csc_line":    ("CSC booster source line (IREFC copy, R_c, diode, sinks)",
                    {"gm_cell": r"xmic|xrc\d|xmdc|xmsc|xmsb\d"}),
    "boosters":    ("boosters, their loads and pole capacitors", {"gm_cell": r"xmb[vcf]\w*|xml[vcf]\w*|xcc\w+"}),
    "cascodes":    ("regulated cascodes", {"gm_cell": r"xmk\w+"}),
    "sinks":       ("output sinks and feedforward diode", {"gm_cell": r"xmfo[pn]\d|xmco[pn]\d|xmdf\d"}),
    "feedforward": ("feedforward pair", {"gm_cell": r"xmf[pn]"}),
    "cmfb":        ("CMFB amplifiers", {"cmfb_dda": r".*"}),
    "replica":     ("Vds replica", {"vds_replica": r".*"}),
    "bias_replica": ("bias and Vds replica, first in the netlist, so drawn as with every device",
                     {"bias": r".*", "vds_replica": r".*"}),
    "bias":        ("bias, first in the netlist, so drawn as with every device", {"bias": r".*"}),
    "trim_mirror": ("replica's trim mirror and legs", {"vds_replica": r"xm_irep|xm_base|xm_leg\d|xm_sw\d|xm_inv\d[pn]"}),
    "rv":          ("replica's R_v", {"vds_replica": r"xr_v\d"}),
    "vbnc":        ("replica's VBNC units, IREFC diode and VDREF sink",
                    {"vds_replica": r"xm_tcasc|xm_vbnc|xm_sinkc|xm_irefc|xm_sinkv"}),
    "triode":      ("replica triode with its cascode, booster and load", {"vds_replica": r"xm_tri|xm_casc|xm_boost|xm_bload"}),
    "tail_copy":   ("replica's tail, VBLD and VBN copies", {"vds_replica": r"xm_rdiode|xm_rcopy|xm_rcopyl|xm_vbtail|xm_vbnsrc|xm_vbld|xm_vbn"}),
    "follower":    ("replica's VSBV follower", {"vds_replica": r"xm_fvf|xm_fold\d|xm_foldc|xm_fvfld|xm_vsbv|xm_vsbmin"}),
    "rest":        ("bias, banks, buffers and node capacitors",
                    {"bias": r".*", "cap_bank": r".*", "sf_buffer": r".*", "filter_core": r".*"}),
}
CELL_FILES = ("gm_cell", "cmfb_dda", "vds_replica", "bias", "cap_bank", "sf_buffer", "filter_core")

GROUP_SAMPLES = 10
GROUP_CORNER = "tt"
DISTRIBUTION_SAMPLES = 100
DISTRIBUTION_CORNERS = {"slow": -40, "fast": 105}
PARALLEL = 3

# every row of the bench at one point, so a sample is one run
HD3_AT = {"range_sel": 0, "vpp": 1}
CELL_AT = {"incm": 0}


def keep_only(text, cell, group):
    """The cell's text with mm_ok=0 on every device outside the group."""
    kept = group.get(cell, group.get("*"))
    lines = []
    for line in text.splitlines():
        device = DEVICE.match(line)
        if device and not (kept and re.fullmatch(kept, device[1], re.IGNORECASE)):
            body, dollar, comment = line.partition("$")
            line = f"{body.rstrip()} mm_ok=0" + (f"  ${comment}" if dollar else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def project_copy(folder, group):
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        source = ROOT / name
        if not source.exists():
            raise MeasureError(f"{name} missing; run make layout first")
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        (shutil.copytree if source.is_dir() else shutil.copy)(source, target)
    for cell in CELL_FILES:
        path = folder / "cells" / f"{cell}.spice"
        path.write_text(keep_only(path.read_text(), cell, group))
    # the schematic netlists' node names
    for schematic in (folder / "benches").glob("nodesets*_schematic.spice"):
        shutil.copy(schematic, schematic.with_name(schematic.name.replace("_schematic", "")))


# ==========================================================================
# Runs
# ==========================================================================


def run_groups(names, bench):
    start = time.monotonic()

    def one(name):
        folder = OUT / "groups" / bench / name
        project_copy(folder, GROUPS[name][1])
        out = folder / "build" / "signoff" / bench
        out.mkdir(parents=True, exist_ok=True)
        if bench == "hd3":
            simulate(folder, "hd3", GROUP_CORNER, GROUP_SAMPLES, HD3_AT | {"temp": 27}, ["--schematic"], out, 2)
            values = read_sample_values(out / "spec" / "values.csv", "hd3_mismatch", GROUP_SAMPLES)
        else:
            simulate(folder, "cell", GROUP_CORNER, GROUP_SAMPLES, CELL_AT | {"temp": 27}, ["--schematic"], out, 2)
            values = read_printed_samples(out / "spec" / "cell", "cell_a3_norm", GROUP_SAMPLES)
        print(f"{name}: " + " ".join(f"{value:.4g}" for value in values), file=sys.stderr, flush=True)
        return name, values

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(pool.map(one, names))
    return results, time.monotonic() - start


def run_distribution():
    start = time.monotonic()
    results = {}
    for corner, temperature in DISTRIBUTION_CORNERS.items():
        out = OUT / "distribution" / corner
        out.mkdir(parents=True, exist_ok=True)
        simulate(ROOT, "hd3", corner, DISTRIBUTION_SAMPLES, HD3_AT | {"temp": temperature}, [], out, PARALLEL * 2)
        results[corner] = read_sample_values(out / "spec" / "values.csv", "hd3_mismatch", DISTRIBUTION_SAMPLES)
    return results, time.monotonic() - start


# ==========================================================================
# Notes
# ==========================================================================


def groups_text(results, seconds):
    header = ["Group with mismatch", "Worst HD3 (dBc)", "Mean HD3 (dBc)", "Samples, dBc"]
    lines = []
    for name, values in results.items():
        spread = distribution(values)
        lines.append([GROUPS[name][0], f"{spread['worst']:.1f}", f"{spread['mean_dbc']:.1f}",
                      " ".join(f"{value:.1f}" for value in values)])
    return ([paragraph(f"``make mismatch-groups`` ran the hd3 bench on the schematic filter at {GROUP_CORNER}, low range, "
             f"1 Vpp, over samples 1 to {GROUP_SAMPLES}, each time with mismatch on one device group alone and "
             f"``mm_ok=0`` on every other device of the filter ({seconds / 60:.0f} minutes on "
             f"{PARALLEL * 2} cores). The table below gives each group's figures."), ""]
            + list_table("HD3 over mismatch by device group", header, lines))


def cell_groups_text(results, seconds):
    header = ["Group with mismatch", "Mean a3/a1 (1/V2)", "Sigma a3/a1 (1/V2)", "Samples, 1/V2"]
    lines = []
    for name, values in results.items():
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        lines.append([GROUPS[name][0], f"{mean:.5f}", f"{sigma:.5f}", " ".join(f"{value:.4f}" for value in values)])
    return ([paragraph(f"``make mismatch-groups`` also ran the cell bench on the schematic gm_cell with its bias and replica at "
             f"{GROUP_CORNER}, input common mode on VCM, over samples 1 to {GROUP_SAMPLES}, with mismatch on one device "
             f"group at a time ({seconds / 60:.0f} minutes). The table below gives the cell's a3 over a1."), ""]
            + list_table("Cell a3 over mismatch by device group", header, lines))


def distribution_text(results, seconds):
    header = ["Corner", "Samples", "Worst (dBc)", "Mean (dBc)", "Sigma (dBc)", "Mean + 3 sigma (dBc)", "Over -46 dBc"]
    lines = []
    for corner, values in results.items():
        spread = distribution(values)
        lines.append([corner, str(len(values)), f"{spread['worst']:.1f}", f"{spread['mean_dbc']:.1f}",
                      f"{spread['sigma_dbc']:.1f}", f"{spread['three_sigma_dbc']:.1f}",
                      str(sum(value > -46 for value in values))])
    return ([paragraph(f"``make mismatch`` ran the hd3 bench on the filter with the extracted gm_cell, low range, 1 Vpp, "
             f"10 kHz, over samples 1 to {DISTRIBUTION_SAMPLES} at the slow corner (-40 C) and the fast corner "
             f"(105 C) ({seconds / 60:.0f} minutes on {PARALLEL * 2} cores). Mean and sigma are taken over the "
             f"third harmonic's amplitude relative to the fundamental and given in dBc, and the 3-sigma estimate "
             f"is that mean plus three sigma. Every sample is counted, "
             f"failures too. The table below gives the distribution."), ""]
            + list_table("HD3 over 100 mismatch samples", header, lines))


def main(argv):
    try:
        if argv[:1] == ["groups"] and argv[1:2] in (["hd3"], ["cell"]):
            bench = argv[1]
            names = argv[2:] or list(GROUPS)
            unknown = [name for name in names if name not in GROUPS]
            if unknown:
                raise MeasureError(f"unknown groups {', '.join(unknown)}; known: {', '.join(GROUPS)}")
            results, seconds = run_groups(names, bench)
            text = (groups_text if bench == "hd3" else cell_groups_text)(results, seconds)
            (OUT / f"groups_{bench}.rst").write_text("\n".join(text) + "\n")
        elif argv == ["distribution"]:
            results, seconds = run_distribution()
            text = distribution_text(results, seconds)
            write_section(NOTES, "mismatch distribution", text)
        else:
            print("usage: mismatch.py groups hd3|cell [GROUP ...] | distribution", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
