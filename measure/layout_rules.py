# ==========================================================================
# measure/layout_rules.py  latch-up and wide-metal spacing of a GDS
# ==========================================================================
import argparse
import math
import os
import sys

import klayout.db as db

from . import MeasureError

# ---------------------------------------------------------------------------
# Kit layers and rules
# ---------------------------------------------------------------------------
# Layer numbers as in libs.tech/klayout/tech/sg13g2.lyp, values and rule
# names as in the DRC deck (drc/rule_decks/sg13g2_tech_default.json).
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_DISTANCE = 20.0

# TM2.bR is a recommended rule in the kit. Its wide part leaves out IND, as
# the kit deck does for inductors.
# rule      figure                         metal        wider  run   space  not in
WIDE_RULES = [
    ("M1.e",   "metal1_wide_space_um",      "Metal1",    0.30,  1.0,  0.22,  None),
    ("M2.e",   "metal2_wide_space_um",      "Metal2",    0.39,  1.0,  0.24,  None),
    ("M3.e",   "metal3_wide_space_um",      "Metal3",    0.39,  1.0,  0.24,  None),
    ("M4.e",   "metal4_wide_space_um",      "Metal4",    0.39,  1.0,  0.24,  None),
    ("M5.e",   "metal5_wide_space_um",      "Metal5",    0.39,  1.0,  0.24,  None),
    ("M1.f",   "metal1_very_wide_space_um", "Metal1",    10.0,  10.0, 0.60,  None),
    ("M2.f",   "metal2_very_wide_space_um", "Metal2",    10.0,  10.0, 0.60,  None),
    ("M3.f",   "metal3_very_wide_space_um", "Metal3",    10.0,  10.0, 0.60,  None),
    ("M4.f",   "metal4_very_wide_space_um", "Metal4",    10.0,  10.0, 0.60,  None),
    ("M5.f",   "metal5_very_wide_space_um", "Metal5",    10.0,  10.0, 0.60,  None),
    ("TM2.bR", "topmetal2_wide_space_um",   "TopMetal2", 5.0,   50.0, 5.0,   IND),
]

# Spaces are searched out to this multiple of the rule value.
SEARCH_FACTOR = 2

# The tie halo is a polygon inscribed in the circle. A coarse one finds the
# far N+ area cheaply, and a fine one measures it to about 1 nm.
COARSE_POINTS = 16
FINE_POINTS   = 512


# ---------------------------------------------------------------------------
# Layout access
# ---------------------------------------------------------------------------
def read_layout(path, cell_name=None):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such GDS")
    if os.path.getsize(path) == 0:
        raise MeasureError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"{path}: cannot read ({str(error).strip()})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise MeasureError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise MeasureError(f"{path}: need exactly one top cell or --cell (top cells: {names})")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, points):
    corners = []
    for step in range(points):
        angle = 2 * math.pi * step / points
        corners.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(corners)


# ---------------------------------------------------------------------------
# LU.b  N+ Activ to substrate tie
# ---------------------------------------------------------------------------
def tie_distance(layout, cell):
    """Largest distance in um of any N+ Activ point in PWell to a tie, and that point."""
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)

    # PWell is whatever lies outside NWell and PWell block, as in the kit deck.
    # Gates stay in the N+ area because the kit's nact_fet keeps them. The kit
    # flags only N+ shapes with no part near a tie, while every point counts here.
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) - wells
    ties = (activ & psd) - wells
    if nplus.is_empty():
        raise MeasureError("no N+ Activ outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise MeasureError("N+ Activ outside NWell but no substrate tie (pSD Activ outside NWell)")

    # Coarse pass over the whole cell
    limit = round(LU_B_DISTANCE / layout.dbu)
    reach = covering_radius(nplus, ties, COARSE_POINTS, 0, limit)[0]

    # Fine pass over the N+ that the coarse halo leaves bare well short of its
    # reach, because the farthest point lies in there
    short = math.floor((reach - 1) * math.cos(math.pi / COARSE_POINTS)) - 1
    far = nplus - ties.minkowski_sum(circle(short, COARSE_POINTS)) if short > 0 else nplus
    radius, bare = covering_radius(far, ties, FINE_POINTS, max(short, 0), reach)

    farthest = bare.bbox().center().to_dtype(layout.dbu)
    return radius * layout.dbu, farthest


def covering_radius(nplus, ties, points, low, high):
    """Smallest halo radius around the ties that covers nplus, and the N+ bare just below it."""
    def uncovered(radius, bare):
        near = ties.interacting(bare.sized(radius))
        return bare - near.minkowski_sum(circle(radius, points))

    # Grow until covered, then bisect
    bare = nplus
    while True:
        rest = uncovered(high, bare)
        if rest.is_empty():
            break
        low, high, bare = high, 2 * high, rest
    while high - low > 1:
        middle = (low + high) // 2
        rest = uncovered(middle, bare)
        if rest.is_empty():
            high = middle
        else:
            low, bare = middle, rest
    return high, bare


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
def smallest_wide_space(layout, cell, metal_name, wider, run, space, exclude=None):
    """Smallest space in um beside metal wider than wider over a run above run, or None."""
    dbu = layout.dbu
    metal = shapes(layout, cell, METALS[metal_name])
    wide = metal - shapes(layout, cell, exclude) if exclude else metal

    # Opening by half the width keeps only the parts wider than the limit,
    # the same derivation as the kit deck.
    half = round(wider / 2 / dbu)
    wide = wide.sized(-half).sized(half)

    # Check edges, not polygons, because the polygon check skips a notch
    # between two arms of one polygon.
    pairs = metal.edges().separation_check(wide.edges(), round(SEARCH_FACTOR * space / dbu),
                                           min_projection=round(run / dbu) + 1)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) * dbu if distances else None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def measure(path, cell_name=None):
    """Lines to print and the rules that are broken."""
    layout, cell = read_layout(path, cell_name)
    dbu = layout.dbu
    lines, broken = [], []

    distance, farthest = tie_distance(layout, cell)
    holds = round(distance / dbu) <= round(LU_B_DISTANCE / dbu)
    lines.append(f"# LU.b   N+ Activ at most {LU_B_DISTANCE:g} um from a substrate tie, "
                 f"farthest at ({farthest.x:.3f}, {farthest.y:.3f}): {'pass' if holds else 'FAIL'}")
    lines.append(f"lu_b_largest_distance_um = {distance:.3f}")
    if not holds:
        broken.append("LU.b")

    for rule, figure, metal_name, wider, run, space, exclude in WIDE_RULES:
        found = smallest_wide_space(layout, cell, metal_name, wider, run, space, exclude)
        label = f"# {rule:<6} {space:g} um beside {metal_name} wider than {wider:g} um, run above {run:g} um"
        if found is None:
            lines.append(f"{label}: no pair within {SEARCH_FACTOR * space:g} um, pass")
            continue
        holds = round(found / dbu) >= round(space / dbu)
        lines.append(f"{label}: {'pass' if holds else 'FAIL'}")
        lines.append(f"{figure} = {found:.3f}")
        if not holds:
            broken.append(rule)

    return lines, broken


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        lines, broken = measure(arguments.gds, arguments.cell)
    except MeasureError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        print("layout rules: FAIL, not measured")
        return 2

    for line in lines:
        print(line)
    if broken:
        print(f"layout rules: FAIL {' '.join(broken)}")
        return 1
    print("layout rules: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
