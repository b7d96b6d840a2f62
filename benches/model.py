#!/usr/bin/env python3
# ==========================================================================
# benches/model.py  model fitted from block runs, against the filter
# ==========================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError  # noqa: E402
from measure.deck import bench_body, committed_code, printed_value, run_deck  # noqa: E402
from measure.model import (PARAMETER_FILE, cell_fit, compile_model, coupling_fit, cutoff_error_pct,  # noqa: E402
                           join_branches, lag_fit, model_cutoff, model_hd3, model_supply_gain, node_fit,
                           settle_time, write_parameters)
from measure.response import cutoff  # noqa: E402
from measure.spectrum import hd3_dbc  # noqa: E402
from measure.table import read_table  # noqa: E402

ROOT = os.getcwd()
DIRECTORY = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])
DVDD = float(os.environ["SIGNOFF_DVDD"])
MISMATCH = "_mismatch" in open(HEADER).read()

# one ngspice or vvp thread a run, four runs at a time unless MODEL_WORKERS says
WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))
CODES = range(8)
NOMINAL_KHZ = (50.0, 200.0)
CELL_PEAK = 1.2
SUPPLY_HZ = 1e6
LAG_BAND_HZ = 1e6
HD3_TONE = 10e3
HD3_INPUT_PEAK = 0.51
HD3_STOP = 800e-6


# ==========================================================================
# Decks
# ==========================================================================

def run(name, text):
    return run_deck(DIRECTORY, ROOT, name, text)


def core_sizes():
    """Bank, common-mode capacitor and wire-load values of the integrator nodes.

    Only values are read from the core. The bench wires every block itself,
    so a wiring slip in the core shows as a model mismatch.
    """
    text = open(os.path.join(ROOT, "cells", "filter_core.spice")).read()
    sizes = {}
    patterns = {
        "bank_x": r"^xc1\s.*\scap_bank\s+(.+)$",
        "bank_y": r"^xc2\s.*\scap_bank\s+(.+)$",
        "cm_x": r"^xcxp\s+XP\s+AVSS\s+cap_cmim\s+(.+)$",
        "cm_y": r"^xcyp\s+YP\s+AVSS\s+cap_cmim\s+(.+)$",
        "wire_x": r"^cw_xp\s+XP\s+AVSS\s+(\S+)",
        "wire_y": r"^cw_yp\s+YP\s+AVSS\s+(\S+)",
    }
    for key, pattern in patterns.items():
        found = re.search(pattern, text, re.MULTILINE)
        if not found:
            raise MeasureError(f"cells/filter_core.spice: no {key} value")
        sizes[key] = found.group(1).strip()
    return sizes


def preamble(title, code, range_value=0):
    return f"""* {title}
.include {HEADER}
.param vdd = {VDD}
.include {NETLIST}
.options method=gear reltol=1e-4

* supply, bias current and static controls through 1 kOhm
vavdd avddset 0 dc {{vdd}} ac 0
ravdd avddset AVDD 0.5
ibias IBIAS 0 10u
rbias IBIAS 0 100meg
vrange rangeset 0 {range_value * VDD}
rrange rangeset RANGE 1k
vtrim2 trim2set 0 {(code >> 2 & 1) * VDD}
rtrim2 trim2set TRIM2 1k
vtrim1 trim1set 0 {(code >> 1 & 1) * VDD}
rtrim1 trim1set TRIM1 1k
vtrim0 trim0set 0 {(code & 1) * VDD}
rtrim0 trim0set TRIM0 1k

* bias and Vds references
xbias    AVDD 0 IBIAS VCM IREP VBP VBSF bias
xreplica AVDD 0 VCM IREP TRIM2 TRIM1 TRIM0 VDREF VSBV IREFC VBNC VBTAIL VBLD VBN AVDD 0 AVDD vds_replica

* neighbours held at VCM, and a sink gate at its balance current
ehold HOLD 0 VCM 0 1
icmfb AVDD VFIX 2u
xfixdiode VFIX VFIX 0 0 sg13_hv_nmos w=8u l=16u ng=1
"""


LINES = "VDREF VSBV IREFC VBTAIL VBLD VBN VBNC"

# one gm_cell driven differentially around VCM, outputs held at VCM
CELL_UNDER_TEST = f"""xcell AVDD 0 INP INN OUTP OUTN {LINES} VFIX gm_cell
vdiff DIFF 0 0 ac 1
einp INP HOLD DIFF 0 0.5
einn INN HOLD DIFF 0 -0.5
voutp OUTP HOLD 0
voutn OUTN HOLD 0
"""


def cell_transfer(code):
    # DC transfer of one gm_cell on the real bias at a trim code, outputs held
    name = f"cell_code{code}"
    text = run(name, preamble(f"model fit, gm_cell transfer at code {code}", code) + f"""
{CELL_UNDER_TEST}
.control
set num_threads=1
op
let vcm_v = v(vcm)
print vcm_v
dc vdiff 0 {CELL_PEAK} 0.04
let iout = (i(voutp) - i(voutn)) / 2
wrdata {name}_up.txt iout
dc vdiff 0 {-CELL_PEAK} -0.04
let iout = (i(voutp) - i(voutn)) / 2
wrdata {name}_down.txt iout
.endc
.end
""")
    # Each half starts from the working point at zero input, because a sweep
    # that starts at -1.2 V finds a second state with the common source S
    # collapsed at slow and fast and stays in it for the first few points.
    data = join_branches(read_table(os.path.join(DIRECTORY, f"{name}_down.txt"), 2),
                         read_table(os.path.join(DIRECTORY, f"{name}_up.txt"), 2))
    return cell_fit(data[:, 0], data[:, 1], CELL_PEAK) + (printed_value(text, "vcm_v", name),)


def cell_response(code):
    # small-signal transconductance of one gm_cell against frequency, outputs held
    name = "cell_ac"
    run(name, preamble("model fit, gm_cell transconductance against frequency", code) + f"""
{CELL_UNDER_TEST}
.control
set num_threads=1
op
ac dec 20 10k 2meg
let gre = real((i(voutp) - i(voutn)) / 2)
let gim = imag((i(voutp) - i(voutn)) / 2)
wrdata {name}.txt gre gim
.endc
.end
""")
    table = read_table(os.path.join(DIRECTORY, f"{name}.txt"), 4)
    return lag_fit(table[:, 0], table[:, 1] + 1j * table[:, 3], LAG_BAND_HZ)


# the two source followers on Y with their sampling loads
BUFFERS = """* buffers with their sampling loads
xbufp AVDD 0 YP OUTP VBSF sf_buffer
xbufn AVDD 0 YN OUTN VBSF sf_buffer
rloadp OUTP samplep 100
cloadp samplep 0 2p
rloadn OUTN samplen 100
cloadn samplen 0 2p
"""


def passives(node, sizes):
    upper = node.upper()
    return f"""* common-mode loop, bank, common-mode capacitors and wire loads
xcmfb AVDD 0 {upper}P {upper}N VCM CM{upper} VBP cmfb_dda
xbank AVDD 0 {upper}P {upper}N VCM RANGE cap_bank {sizes['bank_' + node]}
xcmp {upper}P 0 cap_cmim {sizes['cm_' + node]}
xcmn {upper}N 0 cap_cmim {sizes['cm_' + node]}
cwp {upper}P 0 {sizes['wire_' + node]}
cwn {upper}N 0 {sizes['wire_' + node]}"""


def node_deck(node, range_value, code, sizes):
    if node == "x":
        loads = f"""* cells on X: input, resistor, feedback and the next integrator's input
xgin  AVDD 0 HOLD HOLD XP XN {LINES} CMX gm_cell
xgq   AVDD 0 XN XP XP XN {LINES} CMX gm_cell
xgfb  AVDD 0 HOLD HOLD XP XN {LINES} CMX gm_cell
xgi   AVDD 0 XP XN NEXTP NEXTN {LINES} VFIX gm_cell
enextp NEXTP 0 VCM 0 1
enextn NEXTN 0 VCM 0 1

{passives('x', sizes)}"""
    else:
        loads = f"""* cells on Y: integrator output and the feedback cell's input
xgi   AVDD 0 HOLD HOLD YP YN {LINES} CMY gm_cell
xgfb  AVDD 0 YN YP BACKP BACKN {LINES} VFIX gm_cell
ebackp BACKP 0 VCM 0 1
ebackn BACKN 0 VCM 0 1

{passives('y', sizes)}
{BUFFERS}"""
    upper = node.upper()
    return loads + f"""
* differential test current
iinjp 0 {upper}P dc 0 ac 0.5
iinjn 0 {upper}N dc 0 ac 0.5 180

.control
set num_threads=1
op
ac dec 20 20k 1.2meg
let admittance = 0.5 / (v({upper}P) - v({upper}N))
let yre = real(admittance)
let yim = imag(admittance)
wrdata node_{node}_r{range_value}_admittance.txt yre yim

* supply alone at 1 MHz
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vavdd[acmag] = 1
ac lin 1 {SUPPLY_HZ} {SUPPLY_HZ}
let supply_re = real(v({upper}P) - v({upper}N))
let supply_im = imag(v({upper}P) - v({upper}N))
print supply_re supply_im
.endc
.end
"""


def node(node_name, range_value, code, sizes):
    # admittance of an integrator node with every block that loads it
    name = f"node_{node_name}_r{range_value}"
    text = run(name, preamble(f"model fit, node {node_name.upper()}, range {range_value}", code, range_value)
               + node_deck(node_name, range_value, code, sizes))
    table = read_table(os.path.join(DIRECTORY, f"{name}_admittance.txt"), 4)
    frequency = table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 3]
    nominal = NOMINAL_KHZ[range_value] * 1e3
    conductance, capacitance = node_fit(frequency, admittance, nominal / 2, nominal * 2)

    # current that AVDD drives into the node at 1 MHz
    at_supply = np.interp(np.log10(SUPPLY_HZ), np.log10(frequency), table[:, 1]) \
        + 1j * np.interp(np.log10(SUPPLY_HZ), np.log10(frequency), table[:, 3])
    coupled = (printed_value(text, "supply_re", name) + 1j * printed_value(text, "supply_im", name)) * at_supply
    return conductance, capacitance, coupling_fit(coupled, SUPPLY_HZ)


def buffers(code):
    # buffer pair with its loads: level shift, gain, and AVDD to the output at 1 MHz
    name = "buffers"
    text = run(name, preamble("model fit, output buffers", code) + f"""
vdiff DIFF 0 0 ac 1
einp YP HOLD DIFF 0 0.5
einn YN HOLD DIFF 0 -0.5
{BUFFERS}
.control
set num_threads=1
op
let shift_v = (v(outp) + v(outn)) / 2 - v(vcm)
print shift_v
ac lin 1 1k 1k
let gain = real(v(outp) - v(outn))
print gain
alter @vdiff[acmag] = 0
alter @vavdd[acmag] = 1
ac lin 1 {SUPPLY_HZ} {SUPPLY_HZ}
let supply_re = real(v(outp) - v(outn))
let supply_im = imag(v(outp) - v(outn))
print supply_re supply_im
.endc
.end
""")
    shift = printed_value(text, "shift_v", name)
    gain = printed_value(text, "gain", name)
    supply_gain, supply_time = coupling_fit(printed_value(text, "supply_re", name) + 1j * printed_value(text, "supply_im", name),
                                            SUPPLY_HZ)
    return shift, gain, supply_gain, supply_time


# ==========================================================================
# Transistor filter at the same corner
# ==========================================================================

def filter_deck(title, bench, range_value, renames):
    body = bench_body(ROOT, bench, renames)
    return f"""* {title}
.include {HEADER}
.param vdd = {VDD}
.param dvdd = {DVDD}
.include {NETLIST}
{body}
.param vdd = {VDD}
.param range_sel = {range_value}
.end
"""


def filter_cutoff(range_value):
    name = f"filter_ac_r{range_value}"
    run(name, filter_deck(f"model bench, filter ac, range {range_value}", "ac.sp", range_value,
                          {"ac_gain.txt": f"{name}.txt", "ac_phase.txt": f"{name}_phase.txt"}))
    data = read_table(os.path.join(DIRECTORY, f"{name}.txt"), 2)
    return cutoff(data[:, 0], data[:, 1]) / 1e3


def filter_hd3():
    name = "filter_hd3_r0"
    run(name, filter_deck("model bench, filter hd3, low range", "hd3.sp", 0, {"hd3_out.txt": f"{name}.txt"}))
    data = read_table(os.path.join(DIRECTORY, f"{name}.txt"), 2)
    return hd3_dbc(data[:, 0], data[:, 1], HD3_TONE, 2)


def filter_supply(range_value):
    name = f"filter_supply_r{range_value}"
    run(name, filter_deck(f"model bench, filter supply, range {range_value}", "supply.sp", range_value,
                          {"supply_rejection.txt": f"{name}_leak.txt", "supply_gain.txt": f"{name}_gain.txt"}))
    gain = read_table(os.path.join(DIRECTORY, f"{name}_gain.txt"), 2)
    leak = read_table(os.path.join(DIRECTORY, f"{name}_leak.txt"), 2)
    return np.interp(3.0, np.log10(gain[:, 0]), gain[:, 1]) - np.interp(6.0, np.log10(leak[:, 0]), leak[:, 1])


# ==========================================================================
# Fit, model runs and figures
# ==========================================================================

def main(figures):
    code = committed_code(ROOT)
    sizes = core_sizes()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        cells = {value: pool.submit(cell_transfer, value) for value in CODES}
        nodes = {(name, value): pool.submit(node, name, value, code, sizes) for name in "xy" for value in (0, 1)}
        pair = pool.submit(buffers, code)
        response = pool.submit(cell_response, code)
        transistor_cutoffs = [pool.submit(filter_cutoff, value) for value in (0, 1)]
        transistor_hd3 = pool.submit(filter_hd3) if figures and not MISMATCH else None
        transistor_supply = [pool.submit(filter_supply, value) for value in (0, 1)] if figures and MISMATCH else None

        # parameter file
        values = {"VDD_FIT": VDD, "TRIM_CODE": code, "CELL_LAG": response.result()}
        for value in CODES:
            (values[f"G_CODE{value}"], values[f"A2_CODE{value}"], values[f"A3_CODE{value}"], values[f"A5_CODE{value}"],
             values[f"A7_CODE{value}"], vcm) = cells[value].result()
            if value == code:
                values["VCM_FIT"] = vcm
        for (name, value), result in nodes.items():
            side = ("LOW", "HIGH")[value]
            conductance, capacitance, (supply_conductance, supply_capacitance) = result.result()
            # GQ is a cell of the model with its own G and lag, which the node's
            # admittance holds as a conductance and a capacitance of -G * lag
            own_g = values[f"G_CODE{code}"] if name == "x" else 0.0
            values[f"C{'1' if name == 'x' else '2'}_{side}"] = capacitance + own_g * values["CELL_LAG"]
            values[f"G{name.upper()}_{side}"] = conductance - own_g
            values[f"SUPPLY_G{name.upper()}_{side}"] = supply_conductance
            values[f"SUPPLY_C{name.upper()}_{side}"] = supply_capacitance
        (values["BUFFER_SHIFT"], values["BUFFER_GAIN"], values["BUFFER_SUPPLY_GAIN"],
         values["BUFFER_SUPPLY_TIME"]) = pair.result()
        write_parameters(os.path.join(DIRECTORY, PARAMETER_FILE), values)
        binary = compile_model(DIRECTORY)

        # model cutoffs from tones around the value that the fit predicts
        model_khz = []
        passbands = []
        for value in (0, 1):
            side = ("LOW", "HIGH")[value]
            estimate = values[f"G_CODE{code}"] / (2 * np.pi * np.sqrt(values[f"C1_{side}"] * values[f"C2_{side}"]))
            corner, passband_db, _, _ = model_cutoff(binary, DIRECTORY, estimate, value, pool)
            model_khz.append(corner / 1e3)
            passbands.append(10 ** (passband_db / 20))
            print(f"model_passband_r{value}_db = {passband_db:.4f}")
        filter_khz = [run.result() for run in transistor_cutoffs]

        for value in (0, 1):
            print(f"model_fc_r{value}_khz = {model_khz[value]:.3f}")
            print(f"filter_fc_r{value}_khz = {filter_khz[value]:.3f}")
        largest, errors = cutoff_error_pct(model_khz, filter_khz)
        for value in (0, 1):
            print(f"cutoff_error_r{value}_pct = {errors[value]:.3f}")
        print(f"cutoff_error_pct = {largest:.3f}")

        # HD3 at 1 Vpp output, 10 kHz, low range
        if transistor_hd3 is not None:
            model_dbc, model_vpp = model_hd3(binary, DIRECTORY, HD3_TONE, HD3_INPUT_PEAK, HD3_STOP)
            print(f"model_hd3_dbc = {model_dbc:.3f}")
            print(f"model_hd3_out_vpp = {model_vpp:.4f}")
            filter_dbc = transistor_hd3.result()
            print(f"filter_hd3_dbc = {filter_dbc:.3f}")
            print(f"hd3_difference_db = {model_dbc - filter_dbc:.3f}")

        # supply rejection at 1 MHz, only where mismatch makes it finite
        if transistor_supply is not None:
            for value in (0, 1):
                leak = model_supply_gain(binary, DIRECTORY, SUPPLY_HZ, 0.01, settle_time(NOMINAL_KHZ[value] * 1e3),
                                         range_value=value)
                model_db = 20 * np.log10(passbands[value] / leak)
                filter_db = transistor_supply[value].result()
                print(f"model_supply_rejection_r{value}_db = {model_db:.3f}")
                print(f"filter_supply_rejection_r{value}_db = {filter_db:.3f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["figures"]):
        print("usage: model.py [figures]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1:] == ["figures"]))
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
