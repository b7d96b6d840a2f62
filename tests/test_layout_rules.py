# ==========================================================================
# tests/test_layout_rules.py  unit tests of the layout rule measurement
# ==========================================================================
import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import klayout.db as db

from measure.layout_rules import main

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

# N+ area 6 um from a tie, well away from the metal under test
DEVICE = [(ACTIV, (0, -100, 1, -99)), (ACTIV, (6, -105, 7, -94)), (PSD, (5.9, -105.1, 7.1, -93.9))]


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def run_cli(*argv):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        status = main(list(argv))
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, output.getvalue(), errors.getvalue(), figures


class LayoutCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, name="cell.gds"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("gm_cell")
        for layer, box in shapes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        path = os.path.join(self.folder.name, name)
        layout.write(path)
        return path

    def check(self, shapes, *options):
        return run_cli(self.write(shapes), *options)


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
class LatchUp(LayoutCase):
    def test_tie_at_19_and_21_um(self):
        for distance, expected in ((19, 0), (21, 1)):
            with self.subTest(distance=distance):
                status, output, _, figures = self.check([(ACTIV, (0, 0, 1, 1))] + tie(distance, -5, distance + 1, 6))
                self.assertEqual(status, expected)
                self.assertAlmostEqual(figures["lu_b_largest_distance_um"], distance, delta=0.1)
        self.assertIn("layout rules: FAIL LU.b", output)

    def test_diagonal_is_euclidean(self):
        status, _, _, figures = self.check(tie(0, 0, 1, 1) + [(ACTIV, (12, 16, 13, 17))])
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["lu_b_largest_distance_um"], 20.0, delta=0.1)

    def test_farthest_area_counts(self):
        near, far = (ACTIV, (-12, 0, -11, 1)), (ACTIV, (17, 0, 18, 1))
        for order in ([near, far], [far, near]):
            with self.subTest(first=order[0]):
                status, _, _, figures = self.check(order + tie(0, -5, 1, 6))
                self.assertEqual(status, 0)
                self.assertAlmostEqual(figures["lu_b_largest_distance_um"], 17.0, delta=0.1)

    def test_tie_in_nwell_is_no_tie(self):
        status, output, errors, _ = self.check([(ACTIV, (0, 0, 1, 1)), (NWELL, (4, -1, 7, 2))] + tie(5, 0, 6, 1))
        self.assertEqual(status, 2)
        self.assertIn("no substrate tie", errors)
        self.assertNotIn("pass", output)

    def test_no_nplus(self):
        status, _, errors, _ = self.check(tie(0, 0, 1, 1))
        self.assertEqual(status, 2)
        self.assertIn("no N+ Activ", errors)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
class WideMetal(LayoutCase):
    def pair(self, layer, wide, gap, narrow, run, wide_left, wide_first):
        if wide_left:
            boxes = [(layer, (0, 0, wide, run)), (layer, (wide + gap, 0, wide + gap + narrow, run))]
        else:
            boxes = [(layer, (narrow + gap, 0, narrow + gap + wide, run)), (layer, (0, 0, narrow, run))]
        return DEVICE + (boxes if wide_first else boxes[::-1])

    def sweep(self, layer, figure, wide, narrow, run, cases):
        for gap, expected in cases:
            for wide_left in (True, False):
                for wide_first in (True, False):
                    with self.subTest(gap=gap, wide_left=wide_left, wide_first=wide_first):
                        status, output, _, figures = self.check(self.pair(layer, wide, gap, narrow, run,
                                                                          wide_left, wide_first))
                        self.assertEqual(status, expected, output)
                        self.assertAlmostEqual(figures[figure], gap, delta=0.001)

    def test_metal1(self):
        self.sweep(METAL1, "metal1_wide_space_um", 0.5, 0.2, 5, ((0.21, 1), (0.23, 0)))

    def test_metal3(self):
        self.sweep(METAL3, "metal3_wide_space_um", 0.5, 0.2, 5, ((0.23, 1), (0.25, 0)))

    def test_metal1_very_wide(self):
        self.sweep(METAL1, "metal1_very_wide_space_um", 12, 0.3, 15, ((0.5, 1), (0.7, 0)))

    def test_topmetal2(self):
        self.sweep(TOPMETAL2, "topmetal2_wide_space_um", 6, 2, 60, ((4.9, 1), (5.1, 0)))

    def test_short_run_not_counted(self):
        status, output, _, figures = self.check(DEVICE + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.91, 1))])
        self.assertEqual(status, 0)
        self.assertNotIn("metal1_wide_space_um", figures)
        self.assertIn("no pair within", output)

    def test_smallest_space_counts(self):
        left, right = (METAL1, (-0.41, 0, -0.21, 5)), (METAL1, (0.75, 0, 0.95, 5))
        for order in ([left, right], [right, left]):
            with self.subTest(first=order[0]):
                status, output, _, figures = self.check(DEVICE + [(METAL1, (0, 0, 0.5, 5))] + order)
                self.assertEqual(status, 1)
                self.assertAlmostEqual(figures["metal1_wide_space_um"], 0.21, delta=0.001)
                self.assertIn("layout rules: FAIL M1.e", output)

    def test_notch_counts(self):
        status, _, _, figures = self.check(DEVICE + [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.91, 5)),
                                                     (METAL1, (0, -0.5, 0.91, 0))])
        self.assertEqual(status, 1)
        self.assertAlmostEqual(figures["metal1_wide_space_um"], 0.21, delta=0.001)


# ---------------------------------------------------------------------------
# Inputs that cannot be measured
# ---------------------------------------------------------------------------
class BadInput(LayoutCase):
    def assert_not_measured(self, result, message):
        status, output, errors, figures = result
        self.assertEqual(status, 2)
        self.assertIn(message, errors)
        self.assertNotIn("pass", output)
        self.assertEqual(figures, {})

    def test_missing_file(self):
        self.assert_not_measured(run_cli(os.path.join(self.folder.name, "missing.gds")), "no such GDS")

    def test_garbled_file(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(bytes(range(256)) * 8)
        self.assert_not_measured(run_cli(path), "cannot read")

    def test_empty_file(self):
        path = os.path.join(self.folder.name, "empty.gds")
        open(path, "wb").close()
        self.assert_not_measured(run_cli(path), "empty file")

    def test_missing_cell(self):
        self.assert_not_measured(self.check(DEVICE, "--cell", "nocell"), "no cell nocell")

    def test_named_cell(self):
        status, output, _, _ = self.check(DEVICE, "--cell", "gm_cell")
        self.assertEqual(status, 0)
        self.assertIn("layout rules: pass", output)

    def test_nplus_without_tie(self):
        self.assert_not_measured(self.check([(ACTIV, (0, 0, 1, 1))]), "no substrate tie")


if __name__ == "__main__":
    unittest.main()
