# ==========================================================================
# tests/test_nodesets.py  unit tests of the nodeset generator
# ==========================================================================
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import nodesets  # noqa: E402


def write_raw(path, names, points, count=None):
    lines = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {count or len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


class Level(unittest.TestCase):
    def test_supply_and_ground_referred(self):
        # tt at 3.3 V and slow at 3.0 V: VCM 1.9 V below the supply, a bias 1.06 V above ground
        points = [(3.3, {"vcm": 1.40, "vbn": 1.07}), (3.0, {"vcm": 1.10, "vbn": 1.05})]
        self.assertEqual(nodesets.level(points, "vcm"), "{vdd - 1.9000}")
        self.assertEqual(nodesets.level(points, "vbn"), "1.0600")

    def test_order_of_corners(self):
        forward = [(3.3, {"s": 3.0}), (3.0, {"s": 2.72})]
        self.assertEqual(nodesets.level(forward, "s"), nodesets.level(forward[::-1], "s"))
        self.assertEqual(nodesets.level(forward, "s"), "{vdd - 0.2900}")

    def test_no_negative_zero(self):
        self.assertEqual(nodesets.level([(3.3, {"dt": -1e-9}), (3.0, {"dt": -2e-9})], "dt"), "0.0000")


class Reading(unittest.TestCase):
    def test_point_of_a_sweep(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "op_point.raw")
            write_raw(path, ["v(v-sweep)", "v(xcell.s)", "v(n.xcell.x1#body)", "i(vdd)"],
                      [[-0.01, 3.0, 1.0, 1e-6], [0.0, 2.9, 1.0, 1e-6], [0.01, 2.8, 1.0, 1e-6]])
            voltages = nodesets.read_operating_point(path, 1)
        self.assertEqual(voltages, {"xcell.s": 2.9})

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "op_point.raw")
            write_raw(path, ["v(a)", "v(b)"], [[1.0, 2.0]], count=3)
            with self.assertRaises(SystemExit):
                nodesets.read_operating_point(path)
            with self.assertRaises(SystemExit):
                nodesets.read_operating_point(os.path.join(directory, "missing.raw"))


class Latch(unittest.TestCase):
    def test_latched_common_mode_fails(self):
        working = {"x.xp": 1.40, "x.xn": 1.41, "x.yp": 1.39, "x.yn": 1.40, "vcm": 1.40}
        nodesets.check_common_mode(working, "x.", "vcm", "test")
        latched = dict(working, **{"x.yp": 0.90, "x.yn": 0.90})
        with self.assertRaises(SystemExit):
            nodesets.check_common_mode(latched, "x.", "vcm", "test")


if __name__ == "__main__":
    unittest.main()
