#!/usr/bin/env python3
# ==========================================================================
# benches/prestudy.py  triode PMOS and pair DC sweeps with fits
# ==========================================================================
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from measure import MeasureError  # noqa: E402
from measure.fit import hd3_from_coefficients, odd_coefficients, sign_change  # noqa: E402
from measure.table import read_table  # noqa: E402

# Conversion devices of gm_cell
VSC_DEVICE = "sg13_hv_pmos w=4.96u l=4u ng=2"
CSC_DEVICE = "sg13_hv_pmos w=3.3u l=16u ng=2"
TAIL_DEVICE = "sg13_hv_pmos w=16.5u l=2u ng=2"
VDS_VSC = 0.30
VDS_CSC = 0.26
# largest Vds_v over the corners at the top trim code: 0.346 V at code 3, slow,
# 105 C on the cell bench, times the code 7 over code 3 G of 1.16 on the trim bench
VDS_VSC_LARGEST = 0.40
# common source below the supply at zero input: 0.39 V at -40 C and 0.54 V at
# 105 C in gm_cell at typical
SOURCE_DROP = 0.46
SWING = 0.5
VDS_STEPS = np.round(np.arange(0.10, 1.451, 0.05), 3)

DIRECTORY = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])


def simulate(name, body, columns):
    deck = os.path.join(DIRECTORY, f"{name}.sp")
    table = os.path.join(DIRECTORY, f"{name}.txt")
    with open(deck, "w") as out:
        out.write(f"* prestudy {name}\n.include {HEADER}\n.include {NETLIST}\n")
        out.write(".options method=gear reltol=1e-4\n")
        out.write(body.replace("TABLE", table))
        out.write(".end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=DIRECTORY, capture_output=True, text=True)
    with open(os.path.join(DIRECTORY, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return read_table(table, columns) if columns else None


def common_mode_reference():
    # VCM of the bias block at this corner, IREP into the replica's diode
    body = f"""
xbias sup 0 IBIAS VCM IREP VBP VBSF bias
vs sup 0 {VDD}
ibias IBIAS 0 10u
rbias IBIAS 0 100meg
xirep IREP IREP sup sup sg13_hv_pmos w=125u l=8u ng=125
.control
set num_threads=1
op
print v(vcm) > TABLE
.endc
"""
    deck_table = os.path.join(DIRECTORY, "vcm.txt")
    simulate("vcm", body, None)
    found = re.search(r"v\(vcm\)\s*=\s*([-+0-9.eE]+)", open(deck_table).read())
    if not found:
        raise MeasureError("vcm: no VCM printed")
    return float(found.group(1))


def single_device(vds, device=VSC_DEVICE, vsg=None, name="device"):
    # one device, gate swept around its bias, drain on an ideal source
    gate = VCM if vsg is None else VDD - vsg
    body = f"""
xm d g s s {device}
vs s 0 {VDD}
vd d 0 {VDD - vds}
vg g 0 {gate}
.control
set num_threads=1
dc vg {gate - SWING} {gate + SWING + 1e-6} 0.01
let id = i(vd)
wrdata TABLE id
.endc
"""
    data = simulate(f"{name}_vds{vds:.2f}", body, 2)
    # the gate falls as the input rises: x = bias - vg
    return gate - data[:, 0], data[:, 1]


def threshold():
    # linear extrapolation at the largest transconductance, Vds 50 mV
    body = f"""
xm d g s s {VSC_DEVICE}
vs s 0 {VDD}
vd d 0 {VDD - 0.05}
vg g 0 0
.control
set num_threads=1
dc vg {VDD} 0 -0.01
let id = i(vd)
wrdata TABLE id
.endc
"""
    data = simulate("threshold", body, 2)
    vsg = VDD - data[:, 0]
    current = data[:, 1]
    slope = np.gradient(current, vsg)
    peak = np.argmax(slope)
    return vsg[peak] - current[peak] / slope[peak] - 0.025


def vsc_pair(vds):
    # sources on the supply, drains on ideal sources
    body = f"""
xa da ga s s {VSC_DEVICE}
xb db gb s s {VSC_DEVICE}
vs s 0 {VDD}
vda da 0 {VDD - vds}
vdb db 0 {VDD - vds}
vx x 0 0
ega ga 0 value={{{VCM} - v(x)/2}}
egb gb 0 value={{{VCM} + v(x)/2}}
.control
set num_threads=1
dc vx {-SWING} {SWING + 1e-6} 0.01
let iout = i(vda) - i(vdb)
wrdata TABLE iout
.endc
"""
    data = simulate(f"vsc_vds{vds:.2f}", body, 2)
    return data[:, 0], data[:, 1]


def csc_pair(vds, tail, held):
    # common source fed by a PMOS tail mirroring the tail current; drains
    # held at S - Vds, or fixed
    if held:
        drains = f"eda da 0 value={{v(s) - {vds}}}\nedb db 0 value={{v(s) - {vds}}}\n"
    else:
        drains = f"eda da 0 value={{{VDD - 0.3 - vds}}}\nedb db 0 value={{{VDD - 0.3 - vds}}}\n"
    body = f"""
xa da ga s s {CSC_DEVICE}
xb db gb s s {CSC_DEVICE}
vs sup 0 {VDD}
xtd gt gt sup sup {TAIL_DEVICE}
xt s gt sup sup {TAIL_DEVICE}
itail gt 0 {tail}
.nodeset v(s)={VDD - SOURCE_DROP}
{drains}
vx x 0 0
ega ga 0 value={{{VCM} - v(x)/2}}
egb gb 0 value={{{VCM} + v(x)/2}}
.control
set num_threads=1
dc vx {-SWING} {SWING + 1e-6} 0.01
let iout = i(eda) - i(edb)
wrdata TABLE iout v(s)
.endc
"""
    data = simulate(f"csc_{'held' if held else 'fixed'}_vds{vds:.2f}", body, 4)
    return data[:, 0], data[:, 1], data[:, 3]


def normalised(x, y):
    a1, a3 = odd_coefficients(x, y)
    return a1, a3 / a1


def main():
    global VCM
    VCM = common_mode_reference()
    vt = threshold()
    overdrive = VDD - VCM - vt

    x, current = single_device(VDS_VSC)
    device_a1, device_a3 = normalised(x, current)
    replica = abs(current[np.argmin(abs(x))])

    x, current = vsc_pair(VDS_VSC)
    vsc_a1, vsc_a3 = normalised(x, current)

    # tail: twice the CSC device's current with its source SOURCE_DROP down
    x, current = single_device(VDS_CSC, CSC_DEVICE, VDD - VCM - SOURCE_DROP, "csc_device")
    tail = 2 * abs(current[np.argmin(abs(x))])
    x, current, source = csc_pair(VDS_CSC, tail, held=True)
    csc_a1, csc_a3 = normalised(x, current)
    x, current, _ = csc_pair(VDS_CSC, tail, held=False)
    fixed_a1, fixed_a3 = normalised(x, current)

    device_curve = []
    pair_curve = []
    for vds in VDS_STEPS:
        device_curve.append(normalised(*single_device(vds))[1])
        pair_curve.append(normalised(*vsc_pair(vds))[1])
    device_change = sign_change(VDS_STEPS, device_curve)
    pair_change = sign_change(VDS_STEPS, pair_curve)

    for vds, device, pair in zip(VDS_STEPS, device_curve, pair_curve):
        print(f"# Vds {vds:.2f} V: device a3/a1 {device:+.5f} /V^2, VSC pair a3/a1 {pair:+.5f} /V^2")

    print(f"vcm_drop_v = {VDD - VCM:.4f}")
    print(f"vt_v = {vt:.4f}")
    print(f"overdrive_v = {overdrive:.4f}")
    print(f"replica_current_ua = {replica * 1e6:.4f}")
    print(f"common_source_v = {source[np.argmin(abs(x))]:.4f}")
    print(f"device_a1_us = {abs(device_a1) * 1e6:.4f}")
    print(f"device_a3_norm = {device_a3:.6f}")
    print(f"vsc_a1_us = {abs(vsc_a1) * 1e6:.4f}")
    print(f"vsc_a3_norm = {vsc_a3:.6f}")
    print(f"csc_a1_us = {abs(csc_a1) * 1e6:.4f}")
    print(f"csc_a3_norm = {csc_a3:.6f}")
    print(f"csc_fixed_drain_a3_norm = {fixed_a3:.6f}")
    print(f"vsc_a3_sign = {int(np.sign(vsc_a3))}")
    print(f"csc_a3_sign = {int(np.sign(csc_a3))}")
    print(f"a3_sign_product = {int(np.sign(vsc_a3) * np.sign(csc_a3))}")
    print(f"vsc_hd3_dbc = {hd3_from_coefficients(1.0, vsc_a3, SWING):.3f}")
    print(f"csc_hd3_dbc = {hd3_from_coefficients(1.0, csc_a3, SWING):.3f}")
    # a sign change beyond the sweep is reported as the sweep's end
    end = float(VDS_STEPS[-1])
    change = pair_change if pair_change is not None else end
    print(f"device_sign_change_vds = {device_change if device_change is not None else end:.4f}")
    print(f"vsc_sign_change_vds = {change:.4f}")
    print(f"vds_over_vov = {VDS_VSC / overdrive:.4f}")
    print(f"largest_vds_over_vov = {VDS_VSC_LARGEST / overdrive:.4f}")
    print(f"sign_change_over_vov = {change / overdrive:.4f}")
    print(f"sign_change_margin = {change / VDS_VSC_LARGEST:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"prestudy: {error}", file=sys.stderr)
        sys.exit(1)
