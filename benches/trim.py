#!/usr/bin/env python3
# ==========================================================================
# benches/trim.py  cutoff trim search and the committed code
# ==========================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())
from measure import MeasureError  # noqa: E402
from measure.deck import committed_code, inline_includes, printed_value, run_deck  # noqa: E402
from measure.response import cutoff  # noqa: E402
from measure.table import read_table  # noqa: E402

TARGET_KHZ = 50.0
CODES = range(8)
# one ngspice thread a run, four runs at a time
WORKERS = 4
ROOT = os.getcwd()
DIRECTORY = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]


def run(name, text):
    run_deck(DIRECTORY, ROOT, name, text)


def fixture():
    return inline_includes(".include $ROOT/benches/fixture.spice\n.include $ROOT/benches/static_mode.spice\n", ROOT)


def code_nodesets():
    # The filter's nodesets, as in the ac bench, so that no code meets a latched
    # state, less the trim gates and legs, whose levels follow the code.
    with open(os.path.join(ROOT, "benches", "nodesets.spice")) as handle:
        lines = handle.read().splitlines()
    return "\n".join(line for line in lines if not re.search(r"\.xreplica\.xcore\.(trim\d[bm]|leg\d)\)", line))


def cutoff_at(code):
    # low range ac of the whole filter with the code on the trim pins
    name = f"filter_code{code}"
    run(name, f"""* trim search, code {code}
.include {HEADER}
.param vdd = {os.environ['SIGNOFF_VDD']}
.param dvdd = {os.environ['SIGNOFF_DVDD']}
.include {NETLIST}
{fixture()}
.param trim2 = {code >> 2 & 1}
.param trim1 = {code >> 1 & 1}
.param trim0 = {code & 1}
xdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0
+ DVDD 0 TCLK RSTN TUNE READY railquietfilter_static
{code_nodesets()}
vavdd avddset 0 {{vdd}}
ravdd avddset AVDD 0.5
vinp drivep VCM dc 0 ac 0.5
vinn driven VCM dc 0 ac 0.5 180
.control
set num_threads=1
ac dec 50 1k 1meg
let gain = db(v(outp, outn) / v(inp, inn))
wrdata {name}.txt gain
.endc
.end
""")
    data = read_table(os.path.join(DIRECTORY, f"{name}.txt"), 2)
    return cutoff(data[:, 0], data[:, 1]) / 1e3


def transconductance_at(code):
    # one gm_cell on the real bias, outputs held at VCM, slope at zero input
    # of the half-difference of the output currents, the G that the filter
    # sees. The sweep's first point is not used: its operating point comes
    # from ngspice's transient fallback, and its output common mode sits 4 nA
    # off the points that Newton continues to.
    name = f"cell_code{code}"
    run(name, f"""* trim search, cell G at code {code}
.include {HEADER}
.param vdd = {os.environ['SIGNOFF_VDD']}
.include {NETLIST}
.include {ROOT}/benches/cell_fixture.spice
.param trim2 = {code >> 2 & 1}
.param trim1 = {code >> 1 & 1}
.param trim0 = {code & 1}
.control
set num_threads=1
dc vdiff -0.02 0.0101 0.01
let g = ((i(voutp)[3] - i(voutn)[3]) - (i(voutp)[1] - i(voutn)[1])) / 2 / 0.02
let g_us = g * 1e6
print g_us > {name}.txt
.endc
.end
""")
    path = os.path.join(DIRECTORY, f"{name}.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{name}: no G printed")
    with open(path) as handle:
        return printed_value(handle.read(), "g_us", name)


def main():
    committed = committed_code(ROOT)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cutoff_runs = {code: pool.submit(cutoff_at, code) for code in CODES}
        cell_runs = {code: pool.submit(transconductance_at, code) for code in CODES}
        cutoffs = {code: run.result() for code, run in cutoff_runs.items()}
        transconductances = {code: run.result() for code, run in cell_runs.items()}
    for code in CODES:
        print(f"g_code{code}_us = {transconductances[code]:.4f}")
    searched = min(CODES, key=lambda code: abs(cutoffs[code] - TARGET_KHZ))

    for code in CODES:
        print(f"fc_code{code}_khz = {cutoffs[code]:.3f}")
    steps = [100 * (cutoffs[code + 1] / cutoffs[code] - 1) for code in CODES if code + 1 in cutoffs]
    down = 100 * (1 - cutoffs[min(CODES)] / cutoffs[committed])
    up = 100 * (cutoffs[max(CODES)] / cutoffs[committed] - 1)
    print(f"span_down_pct = {down:.3f}")
    print(f"span_up_pct = {up:.3f}")
    print(f"span_pct = {min(down, up):.3f}")
    print(f"largest_step_pct = {max(steps):.3f}")
    print(f"smallest_step_pct = {min(steps):.3f}")
    print(f"searched_code = {searched}")
    print(f"committed_code = {committed}")
    print(f"code_difference = {searched - committed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
