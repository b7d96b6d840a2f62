# ==========================================================================
# tests/test_deck.py  unit tests of the command benches' ngspice runs
# ==========================================================================
import os
import shutil
import tempfile
import unittest

from measure import MeasureError
from measure.deck import bench_body, committed_code, printed_value, run_deck


class Deck(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_divider(self):
        output = run_deck(self.directory, self.directory, "divider", """* divider
v1 in 0 3
r1 in out 2k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
""")
        self.assertRegex(output, r"v\(out\) = 1\.0+e\+00")
        self.assertTrue(os.path.isfile(os.path.join(self.directory, "divider.log")))

    def test_broken_deck_fails(self):
        with self.assertRaisesRegex(MeasureError, "ngspice failed on broken"):
            run_deck(self.directory, self.directory, "broken", """* broken
r1 in out nokit_resistor
.control
op
.endc
.end
""")

    def test_committed_code(self):
        os.mkdir(os.path.join(self.directory, "params"))
        path = os.path.join(self.directory, "params", "trim.spice")
        with open(path, "w") as handle:
            handle.write(".param trim_code = 5\n.param trim2 = 1\n")
        self.assertEqual(committed_code(self.directory), 5)
        with open(path, "w") as handle:
            handle.write(".param trim_code = five\n")
        with self.assertRaisesRegex(MeasureError, "no trim_code"):
            committed_code(self.directory)
        os.remove(path)
        with self.assertRaisesRegex(MeasureError, "no such file"):
            committed_code(self.directory)

    def test_printed_value(self):
        text = "Circuit: divider\ngain = -2.500000e+00\ng_us = 8.258e+00\n"
        self.assertEqual(printed_value(text, "g_us", "deck"), 8.258)
        self.assertEqual(printed_value(text, "gain", "deck"), -2.5)
        with self.assertRaisesRegex(MeasureError, "deck: shift_v not printed"):
            printed_value(text, "shift_v", "deck")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            printed_value("g_us = eight\n", "g_us", "deck")

    def test_bench_body(self):
        os.mkdir(os.path.join(self.directory, "benches"))
        path = os.path.join(self.directory, "benches", "tone.sp")
        with open(path, "w") as handle:
            handle.write("* tone bench\n.include $ROOT/cells/a.spice\n.control\nwrdata tone_out.txt v(out)\n"
                         ".endc\n.end\n")
        body = bench_body(self.directory, "tone.sp", {"tone_out.txt": "record_1.txt"})
        self.assertNotIn("tone bench", body)
        self.assertIn(f".include {self.directory}/cells/a.spice", body)
        self.assertIn("wrdata record_1.txt v(out)", body)
        self.assertNotRegex(body, r"(?m)^\.end\s*$")
        with self.assertRaisesRegex(MeasureError, "found 0 times"):
            bench_body(self.directory, "tone.sp", {"other.txt": "x.txt"})
        with open(path, "w") as handle:
            handle.write("* tone bench\nr1 a 0 1k\n")
        with self.assertRaisesRegex(MeasureError, "0 .end lines"):
            bench_body(self.directory, "tone.sp")
        with self.assertRaisesRegex(MeasureError, "no such file"):
            bench_body(self.directory, "missing.sp")


if __name__ == "__main__":
    unittest.main()
