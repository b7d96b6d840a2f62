# ==========================================================================
# tests/test_tune_ctrl.py  controller self-check against planted slips
# ==========================================================================
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "tune_ctrl.sv")
BENCH = os.path.join(ROOT, "rtl", "tune_ctrl_tb.sv")


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-0-9.]+)$", text, re.M)}


class TuneCtrlSelfCheck(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.directory)

    def run_bench(self, old=None, new=None, rtl=RTL):
        source = os.path.join(self.directory, "tune_ctrl.sv")
        if os.path.isfile(rtl):
            with open(rtl) as handle:
                text = handle.read()
            if old is not None:
                self.assertIn(old, text)
                text = text.replace(old, new, 1)
            with open(source, "w") as handle:
                handle.write(text)
        binary = os.path.join(self.directory, "tune_ctrl_tb")
        build = subprocess.run(["iverilog", "-g2012", "-o", binary, source, BENCH],
                               capture_output=True, text=True)
        if build.returncode != 0:
            return build.returncode, build.stdout + build.stderr
        run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=120)
        return run.returncode, run.stdout + run.stderr

    def test_rtl_passes(self):
        code, output = self.run_bench()
        self.assertEqual(code, 0, output)
        values = figures(output)
        self.assertEqual(values["failures"], 0)
        self.assertEqual(values["ready_periods"], 512)
        self.assertEqual(values["ph1_period_ns"], 1000)
        self.assertEqual(values["gap_ph1_ph2_ns"], 125)
        self.assertEqual(values["gap_ph2_ph1_ns"], 125)

    def test_overlapping_phases_fail(self):
        code, output = self.run_bench("count_next >= 3'd4", "count_next >= 3'd2")
        self.assertNotEqual(code, 0)
        self.assertGreater(figures(output)["overlaps"], 0)

    def test_short_ready_count_fails(self):
        code, output = self.run_bench("int READY_PERIODS = 512", "int READY_PERIODS = 256")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(output)["ready_periods"], 256)

    def test_late_ready_count_fails(self):
        code, output = self.run_bench("int READY_PERIODS = 512", "int READY_PERIODS = 513")
        self.assertNotEqual(code, 0)

    def test_ready_without_raw_clklost_fails(self):
        code, output = self.run_bench("ready_reg & ~CLKLOST", "ready_reg")
        self.assertNotEqual(code, 0)
        self.assertIn("READY high with CLKLOST", output)

    def test_swapped_blank_fails(self):
        code, output = self.run_bench("blank_reg <= count_next <= 3'd2", "blank_reg <= count_next >= 3'd4")
        self.assertNotEqual(code, 0)

    def test_unreset_flop_fails(self):
        code, output = self.run_bench("            chop_reg  <= 1'b0;\n            blank_reg <= 1'b1;\n            en_reg    <= 1'b0;\n        end else if",
                                      "            blank_reg <= 1'b1;\n            en_reg    <= 1'b0;\n        end else if")
        self.assertNotEqual(code, 0)

    def test_ready_never_set_fails(self):
        code, output = self.run_bench("ready_reg <= 1'b1;", "ready_reg <= 1'b0;")
        self.assertNotEqual(code, 0)
        self.assertIn("time-out", output)

    def test_missing_rtl_fails(self):
        code, output = self.run_bench(rtl=os.path.join(self.directory, "absent.sv"))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
