#!/usr/bin/env python3
# ==========================================================================
# benches/margins.py  device region margins at the output peaks
# ==========================================================================
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402
from measure.margins import region_margins, worst_devices  # noqa: E402
from measure.spectrum import fundamental  # noqa: E402
from measure.table import read_table  # noqa: E402
from measure.notes import list_table, paragraph, simulate, write_section  # noqa: E402
from mismatch import project_copy  # noqa: E402

OUT = ROOT / "build" / "margins"
NOTES = ROOT / "doc" / "design_notes.rst"
POINTS = [(corner, temp) for corner in ("tt", "slow", "fast") for temp in (-40, 105)]
SWINGS = (2, 3)
WORST = 3
PARALLEL = 3
TONE = 10e3
PERIOD = 1 / TONE

# Bank switches are fully on or off, so a region margin means nothing there.
SKIPPED = re.compile(r"^xdut\.xcore\.xc[12]\.")
DEVICE_MODELS = ("sg13_hv_pmos", "sg13_hv_nmos")


# ==========================================================================
# Devices of the schematic filter
# ==========================================================================

def subcircuits(paths):
    """Instance lines of every subcircuit in the files, continuation lines joined."""
    bodies = {}
    for path in paths:
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                bodies[current].append([word.lower() for word in words if "=" not in word])
    return bodies


def devices(bodies, cell="railquietfilter", prefix="xdut."):
    """Hierarchical names of every MOS device below the cell, as ngspice names them."""
    found = []
    for words in bodies.get(cell, []):
        name, model = words[0], words[-1]
        if model in DEVICE_MODELS:
            found.append(f"{prefix}{name}.n{model}")
        elif model in bodies:
            found += devices(bodies, model, f"{prefix}{name}.")
    return found


def probe_deck(bench, names, stop):
    """The hd3 bench with every device's vsat saved and written, running stop seconds."""
    saves = "\n".join(f"save @n.{name}[vsat]" for name in names)
    writes = "\n".join(f"wrdata vsat_{index}.txt " + " ".join(f"@n.{name}[vsat]" for name in names[index::16])
                       for index in range(16))
    bench, count = re.subn(r"^save .*$", lambda match: match.group(0) + "\n" + saves, bench, flags=re.MULTILINE)
    bench, tran = re.subn(r"^tran \S+ \S+ 0 \S+$", f"tran 0.2u {stop * 1e6:.0f}u 0 0.2u", bench, flags=re.MULTILINE)
    bench, ends = re.subn(r"^\.endc$", writes + "\n.endc", bench, flags=re.MULTILINE)
    if (count, tran, ends) != (1, 1, 1):
        raise MeasureError("benches/hd3.sp: one save line, one tran line and one .endc expected")
    return bench


# ==========================================================================
# Runs
# ==========================================================================

def run_point(folder, corner, temp, vpp):
    out = OUT / f"{corner}_{temp}_{vpp}"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    simulate(folder, "hd3", corner, 0, {"range_sel": 0, "temp": temp, "vpp": vpp}, ["--schematic"], out)
    runs = list((out / "spec" / "hd3").glob("*"))
    if len(runs) != 1:
        raise MeasureError(f"{out}: {len(runs)} run folders, one expected")
    run = runs[0]
    output = read_table(run / "hd3_out.txt", 2)
    names = [line.split()[0] for line in (folder / "margins_devices.txt").read_text().splitlines()]
    columns = []
    for index in range(16):
        part = names[index::16]
        table = read_table(run / f"vsat_{index}.txt", 2 * len(part))
        columns.append((part, table))
    order = []
    values = []
    for part, table in columns:
        order += part
        values += [table[:, 2 * column + 1] for column in range(len(part))]
    time_points = columns[0][1][:, 0]
    results = region_margins(time_points, np.column_stack(values), PERIOD)
    amplitude = fundamental(output[:, 0], output[:, 1], TONE, 2)
    return {"vpp": 2 * amplitude, "worst": worst_devices(order, results, WORST)}


def main():
    start = time.monotonic()
    folder = OUT / "project"
    project_copy(folder, {"*": r".*"})
    bodies = subcircuits(sorted((folder / "cells").glob("*.spice")))
    names = [name for name in devices(bodies) if not SKIPPED.match(name)]
    if not names:
        raise MeasureError("no MOS device found below railquietfilter")
    (folder / "margins_devices.txt").write_text("\n".join(names) + "\n")
    bench = folder / "benches" / "hd3.sp"
    bench.write_text(probe_deck(bench.read_text(), names, 100e-6 + 2 * PERIOD))

    jobs = [(corner, temp, vpp) for vpp in SWINGS for corner, temp in POINTS]
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run_point(folder, *job), jobs)))

    header = ["Corner", "Temperature (C)", "Output (Vpp)", "Device group", "Quiescent margin (mV)", "Worst margin (mV)",
              "Time outside (%)"]
    lines = []
    for job in jobs:
        corner, temp, vpp = job
        for group, quiescent, worst, share in results[job]["worst"]:
            lines.append([corner, str(temp), f"{results[job]['vpp']:.2f}", group, f"{quiescent * 1e3:.0f}",
                          f"{worst * 1e3:.0f}", f"{share * 100:.0f}"])
    minutes = (time.monotonic() - start) / 60
    text = ([paragraph(f"``make margins`` ran the hd3 bench on the schematic filter, low range, 10 kHz, at 2 and 3 Vpp "
                      f"nominal drive, at every corner and both temperature ends ({minutes:.0f} minutes), and "
                      f"saved Vds less Vdsat of every MOS device but the bank switches over the last period. The "
                      f"margin is Vdsat less Vds for a device in triode at the operating point and Vds less Vdsat "
                      f"for the others, so a negative margin means the device left its region. The table below "
                      f"gives the {WORST} devices with the smallest margin at each point, both sides and every unit of a "
                      f"device taken together (xgi.xmco is the controlled sink units of GI)."), ""]
            + list_table("Smallest device margins at the output peaks", header, lines))
    write_section(NOTES, "margins", text)
    print(f"margins: {len(jobs)} points written into {NOTES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
