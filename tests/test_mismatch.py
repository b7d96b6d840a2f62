# ==========================================================================
# tests/test_mismatch.py  unit tests of the mismatch runner's text work
# ==========================================================================
import importlib.util
import os
import unittest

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


if __name__ == "__main__":
    unittest.main()
