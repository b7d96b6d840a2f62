# ==========================================================================
# tests/test_deck.py  unit tests of the command benches' ngspice runs
# ==========================================================================
import os
import shutil
import tempfile
import unittest

from measure import MeasureError
from measure.deck import bench_body, committed_code, inline_includes, printed_value, run_deck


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
        os.mkdir(os.path.join(self.directory, "cells"))
        with open(os.path.join(self.directory, "cells", "a.spice"), "w") as handle:
            handle.write("r9 out 0 1k\n")
        path = os.path.join(self.directory, "benches", "tone.sp")
        with open(path, "w") as handle:
            handle.write("* tone bench\n.include $ROOT/cells/a.spice\n.control\nwrdata tone_out.txt v(out)\n"
                         ".endc\n.end\n")
        body = bench_body(self.directory, "tone.sp", {"tone_out.txt": "record_1.txt"})
        self.assertNotIn("tone bench", body)
        self.assertIn("r9 out 0 1k", body)
        self.assertNotIn(".include", body)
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


class Includes(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        os.makedirs(os.path.join(self.root, "benches"))

    def tearDown(self):
        shutil.rmtree(self.root)

    def write(self, name, text):
        with open(os.path.join(self.root, "benches", name), "w") as out:
            out.write(text)

    def test_nested_includes_are_inlined_with_root(self):
        self.write("outer.spice", ".include $ROOT/benches/inner.spice\nr1 a b 1k\n")
        self.write("inner.spice", '.model m d_cosim (sim_args = ["$ROOT/build/x"])\n')
        text = inline_includes(".include $ROOT/benches/outer.spice\nv1 a 0 1\n", self.root)
        self.assertIn(f'sim_args = ["{self.root}/build/x"]', text)
        self.assertLess(text.index("d_cosim"), text.index("r1 a b"))
        self.assertNotIn(".include", text)

    def test_include_outside_root_is_kept(self):
        text = inline_includes(".include /elsewhere/models.lib\n", self.root)
        self.assertEqual(text.strip(), ".include /elsewhere/models.lib")

    def test_missing_include_fails(self):
        with self.assertRaises(MeasureError):
            inline_includes(".include $ROOT/benches/gone.spice\n", self.root)

    def test_include_loop_fails(self):
        self.write("loop.spice", ".include $ROOT/benches/loop.spice\n")
        with self.assertRaises(MeasureError):
            inline_includes(".include $ROOT/benches/loop.spice\n", self.root)
