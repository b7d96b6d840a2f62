# ==========================================================================
# tests/test_mismatch.py  unit tests of the mismatch runner's text work
# ==========================================================================
import importlib.util
import os
import tempfile
import unittest

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("mismatch", os.path.join(ROOT, "benches", "mismatch.py"))
mismatch = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mismatch)

CELL = """.subckt demo a b
xmvp1 dvp  INP  AVDD AVDD sg13_hv_pmos w=2.48u l=4u ng=1
xmcp1 dcp  INP  s    s    sg13_hv_pmos w=1.65u l=16u ng=1
xrc1  s    rc1   AVSS       rppd         w=1u  l=72.5u  $ first segment
cw_xp XP AVSS 40f
.ends demo
"""


class KeepOnly(unittest.TestCase):
    def test_group_keeps_its_draw(self):
        lines = mismatch.keep_only(CELL, "gm_cell", {"gm_cell": r"xmv[pn]\d"}).splitlines()
        self.assertNotIn("mm_ok", lines[1])
        self.assertTrue(lines[2].endswith("ng=1 mm_ok=0"))
        self.assertEqual(lines[3], "xrc1  s    rc1   AVSS       rppd         w=1u  l=72.5u mm_ok=0  $ first segment")
        self.assertEqual(lines[4], "cw_xp XP AVSS 40f")

    def test_other_cell_loses_every_draw(self):
        text = mismatch.keep_only(CELL, "bias", {"gm_cell": r".*"})
        self.assertEqual(text.count("mm_ok=0"), 3)
        self.assertEqual(mismatch.keep_only(CELL, "bias", {"*": r".*"}).count("mm_ok=0"), 0)


class WriteSection(unittest.TestCase):
    def test_block_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "notes.rst")
            with open(path, "w") as out:
                out.write("head\n.. demo begin\nold\n.. demo end\ntail\n")
            mismatch.write_section(path, "demo", ["new"])
            with open(path) as handle:
                self.assertEqual(handle.read(), "head\n.. demo begin\n\nnew\n\n.. demo end\ntail\n")

    def test_missing_or_reversed_markers_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "notes.rst")
            for text in ("head\n", ".. demo end\n.. demo begin\n", ".. demo begin\n.. demo begin\n.. demo end\n"):
                with open(path, "w") as out:
                    out.write(text)
                with self.assertRaises(MeasureError):
                    mismatch.write_section(path, "demo", ["new"])


if __name__ == "__main__":
    unittest.main()
