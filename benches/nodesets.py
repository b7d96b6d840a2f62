#!/usr/bin/env python3
# ==========================================================================
# benches/nodesets.py  bench nodesets from operating points at two corners
# ==========================================================================
import glob
import os
import subprocess
import sys
import textwrap

CONFIG = "signoff/railquietfilter.toml"
OUT = "build/nodesets"
CORNERS = {"tt": 27, "slow": -40}
LATCH_LIMIT = 0.05
FALLBACK = "Transient op started"

# bank nodes differ between the ranges
SKIP = (".xc1.", ".xc2.")

# Nodes inside the kit's cap_cmim (.1) and rppd (.dt) follow their terminals,
# and signoff's renaming of a drawn cell's inner nets cannot reach them.
DEVICE_NODES = (".1", ".dt")

# the CMFB output and sink gate that railquietfilter joins and the cmfb bench breaks
LOOP_PORTS = {"xdut.cmx": ("cmxd", "cmxs"), "xdut.cmy": ("cmyd", "cmys")}

# the twin joins them outside its instance, and its gm_cell_csc cells have other nodes
TWIN_PORTS = {"xdut.cmx": "tcmx", "xdut.cmy": "tcmy"}
CELLS = ("xgin.", "xgq.", "xgi.", "xgfb.", "xmaster.")


# ==========================================================================
# Operating points
# ==========================================================================

# name: bench, its settings, extra options, point of the written sweep, and
# the integrator nodes whose common mode must sit on their VCM
SOURCES = {
    "filter_schematic": ("ac", {"range_sel": 0}, ["--schematic"], 0, ("xdut.xcore.", "vcm")),
    "filter":           ("ac", {"range_sel": 0}, [], 0, ("xdut.xcore.", "vcm")),
    "twin":             ("hd3_csc", {"range_sel": 0}, [], 0, ("xtwin.", "tvcm")),
    "cell_schematic":   ("cell", {"incm": 0}, ["--schematic"], 1, None),
    "cell":             ("cell", {"incm": 0}, [], 1, None),
}

# The CSC-only twin's rows run at typical alone, and at slow its transient
# fallback stops in the latched state that the seeds cannot steer it out of.
SOURCE_CORNERS = {"twin": ("tt",)}


def read_operating_point(path, point=0):
    """Node voltages at one point of an ngspice ASCII raw file."""
    if not os.path.isfile(path):
        raise SystemExit(f"nodesets: {path} missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        fields = [float(field) for line in lines[lines.index("Values:") + 1:] for field in line.split()]
    except (StopIteration, ValueError, IndexError):
        raise SystemExit(f"nodesets: {path} is no ASCII raw file") from None
    if len(fields) != points * (count + 1) or not 0 <= point < points:
        raise SystemExit(f"nodesets: {path} holds {len(fields)} values for {points} points of {count} names")

    # every point starts with its index
    values = fields[point * (count + 1) + 1:(point + 1) * (count + 1)]
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name and not name.startswith("v(n.")
            and not name.endswith("-sweep)")}


def simulate(name):
    """Supply and node voltages at each corner, and whether any run fell back to transient stepping."""
    bench, settings, options, point, _ = SOURCES[name]
    runs = {}
    for corner, temperature in corners_of(name).items():
        out = os.path.join(OUT, f"{name}_{corner}")
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out,
                   "--at", f"temp={temperature}"] + options
        for key, value in settings.items():
            command += ["--at", f"{key}={value}"]
        runs[corner] = (out, subprocess.Popen(command, stdout=subprocess.DEVNULL))

    # both corners at once, one ngspice run each
    for out, process in runs.values():
        process.wait()
    points = []
    fallback = False
    for corner, (out, process) in runs.items():
        folders = glob.glob(os.path.join(out, "spec", bench, f"{corner}_*"))
        if len(folders) != 1:
            raise SystemExit(f"nodesets: {len(folders)} run folders of {bench} at {corner} in {out}")
        with open(os.path.join(folders[0], "run.sp")) as deck:
            supply = float(next(line.split("=")[1] for line in deck if line.startswith(".param vdd=")))
        with open(os.path.join(folders[0], "run.log"), errors="replace") as log:
            fallback |= FALLBACK in log.read()
        points.append((supply, read_operating_point(os.path.join(folders[0], "op_point.raw"), point)))
    return points, fallback


def corners_of(name):
    return {corner: CORNERS[corner] for corner in SOURCE_CORNERS.get(name, CORNERS)}


def check_common_mode(voltages, prefix, reference, where):
    # a latched operating point must not become the nodesets
    for pair in (("xp", "xn"), ("yp", "yn")):
        nodes = [prefix + node for node in pair]
        if not all(node in voltages for node in nodes + [reference]):
            raise SystemExit(f"nodesets: {where} lacks {', '.join(nodes)} or {reference}")
        offset = (voltages[nodes[0]] + voltages[nodes[1]]) / 2 - voltages[reference]
        if abs(offset) > LATCH_LIMIT:
            raise SystemExit(f"nodesets: {where} has {pair[0]}/{pair[1]} {offset * 1e3:.0f} mV off {reference}, "
                             "a latched operating point")


# ==========================================================================
# Node names of each bench
# ==========================================================================


def same_prefix(prefix):
    def rename(node):
        return [node] if node.startswith(prefix) else []
    return rename


def core(node):
    if node in LOOP_PORTS:
        return list(LOOP_PORTS[node])
    return ["xdut." + node[len("xdut.xcore."):]] if node.startswith("xdut.xcore.") else []


def twin_seed(node):
    if node in TWIN_PORTS:
        return [TWIN_PORTS[node]]
    inner = node[len("xdut.xcore."):]
    return ["xtwin." + inner] if node.startswith("xdut.xcore.") and not inner.startswith(CELLS) else []


def twin(node):
    return [node] if node.startswith("xtwin.") or node in TWIN_PORTS.values() else []


def every(node):
    return [node]


ABOUT = {
    "benches/nodesets_schematic.spice": "the filter on schematic cells",
    "benches/nodesets_core_schematic.spice": "the open-loop core on schematic cells",
    "benches/nodesets.spice": "the filter",
    "benches/nodesets_core.spice": "the filter core with open loops",
    "benches/nodesets_twin.spice": "the CSC-only twin filter",
    "benches/nodesets_cell_schematic.spice": "the cell bench on schematic cells",
    "benches/nodesets_cell.spice": "the cell bench",
}

# output, its source, its node names, and the file through which the source's
# own bench reads it. The filter's levels seed the twin, whose own operating
# point Newton does not find from nothing, and whose transient fallback stops
# mid-swing.
OUTPUTS = [
    ("benches/nodesets_schematic.spice", "filter_schematic", same_prefix("xdut."), "benches/nodesets.spice"),
    ("benches/nodesets_core_schematic.spice", "filter_schematic", core, None),
    ("benches/nodesets.spice", "filter", same_prefix("xdut."), "benches/nodesets.spice"),
    ("benches/nodesets_core.spice", "filter", core, None),
    ("benches/nodesets_twin.spice", "filter", twin_seed, None),
    ("benches/nodesets_twin.spice", "twin", twin, "benches/nodesets_twin.spice"),
    ("benches/nodesets_cell_schematic.spice", "cell_schematic", every, "benches/nodesets_cell.spice"),
    ("benches/nodesets_cell.spice", "cell", every, "benches/nodesets_cell.spice"),
]


# ==========================================================================
# Writing
# ==========================================================================

RULE = "* " + "=" * 74


def banner(output):
    return [RULE, f"* {os.path.basename(output)}  nodesets of {ABOUT[output]}, generated by benches/nodesets.py", RULE]


def empty(output):
    with open(output, "w") as out:
        out.write("\n".join(banner(output)) + "\n")


def level(points, node):
    """A node's nodeset: below the supply or above ground, whichever moves less between the corners."""
    levels = [voltages[node] for _, voltages in points]
    drops = [supply - voltages[node] for supply, voltages in points]
    if max(drops) - min(drops) < max(levels) - min(levels):
        return f"{{vdd - {round(sum(drops) / len(drops), 4) + 0.0:.4f}}}"
    return f"{round(sum(levels) / len(levels), 4) + 0.0:.4f}"


def write(output, points, rename, banner_of=None, corners=CORNERS):
    corners = " and ".join(f"{corner} ({temperature} C)" for corner, temperature in corners.items())
    note = (f"Averaged from the operating points at {corners}. A node is written below the supply "
            "where its level follows the supply between them more closely than it holds against ground.")
    lines = banner(banner_of or output) + ["* " + line for line in textwrap.wrap(note, 74)] + [""]
    for node in sorted(points[0][1]):
        if any(part in node for part in SKIP) or node.endswith(DEVICE_NODES):
            continue
        if not all(node in voltages for _, voltages in points):
            continue
        lines += [f".nodeset v({name})={level(points, node)}" for name in rename(node)]
    with open(output, "w") as out:
        out.write("\n".join(lines) + "\n")
    return sum(line.startswith(".nodeset") for line in lines)


def generate(name):
    bench, _, _, _, latch = SOURCES[name]
    outputs = [(output, rename, read) for output, source, rename, read in OUTPUTS if source == name]

    # A fallback operating point can stop short of DC, so its nodesets go where
    # the bench reads them, and the bench is run again and must then converge
    # by Newton.
    for attempt in (1, 2):
        points, fallback = simulate(name)
        if not fallback:
            break
        if attempt == 2:
            raise SystemExit(f"nodesets: {bench} still falls back to transient stepping, see {OUT}")
        for output, rename, read in outputs:
            if read:
                write(read, points, rename, output, corners_of(name))

    if latch:
        for corner, (_, voltages) in zip(corners_of(name), points):
            check_common_mode(voltages, *latch, f"{bench} at {corner}")
    for output, rename, read in outputs:
        count = write(output, points, rename, corners=corners_of(name))
        print(f"nodesets: {count} nodes written to {output}")
        # the drawn netlist's runs must not meet the schematic's names
        if read and read != output:
            empty(read)


def main():
    # start from no nodesets, because nodes of a changed netlist may be gone
    for output in ABOUT:
        empty(output)

    # in this order, so the twin's bench already has the filter's nodesets
    for name in SOURCES:
        generate(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
