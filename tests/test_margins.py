# ==========================================================================
# tests/test_margins.py  device region margins
# ==========================================================================
import unittest

import numpy as np

from measure import MeasureError
from measure.margins import region_margins, worst_devices


class RegionMargins(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 300e-6, 3001)
        tone = np.sin(2 * np.pi * 10e3 * self.time)
        # triode device 0.2 V inside its region, swinging 0.25 V
        self.triode = -0.2 + 0.25 * tone
        # saturated device 0.3 V inside, swinging 0.1 V
        self.saturated = 0.3 + 0.1 * tone

    def test_known_margins(self):
        results = region_margins(self.time, np.column_stack([self.triode, self.saturated]), 100e-6)
        quiescent, worst, share = results[0]
        self.assertAlmostEqual(quiescent, 0.2, places=6)
        self.assertAlmostEqual(worst, -0.05, places=3)
        # below zero while sin > 0.8, 0.205 of a period
        self.assertAlmostEqual(share, 0.205, delta=0.01)
        quiescent, worst, share = results[1]
        self.assertAlmostEqual(quiescent, 0.3, places=6)
        self.assertAlmostEqual(worst, 0.2, places=3)
        self.assertEqual(share, 0.0)

    def test_worst_in_both_orders(self):
        results = region_margins(self.time, np.column_stack([self.triode, self.saturated]), 100e-6)
        first = worst_devices(["triode", "saturated"], results, 1)
        second = worst_devices(["saturated", "triode"], results[::-1], 1)
        self.assertEqual(first[0][0], "triode")
        self.assertEqual(second[0][0], "triode")

    def test_units_and_sides_group(self):
        names = ["xdut.xcore.xgi.xcore.xmcop1.nsg13_hv_nmos", "xdut.xcore.xgi.xcore.xmcon2.nsg13_hv_nmos",
                 "xdut.xcore.xgin.xcore.xmcp1.nsg13_hv_pmos"]
        results = [(0.4, -0.06, 0.16), (0.4, -0.05, 0.15), (0.2, 0.1, 0.0)]
        rows = worst_devices(names, results, 3)
        self.assertEqual([row[0] for row in rows], ["xgi.xmco", "xgin.xmc"])
        self.assertAlmostEqual(rows[0][2], -0.06)

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            region_margins(self.time, self.triode, 100e-6)
        with self.assertRaises(MeasureError):
            region_margins(self.time[:-1], np.column_stack([self.triode, self.saturated]), 100e-6)
        with self.assertRaises(MeasureError):
            region_margins(self.time, np.column_stack([self.triode, self.saturated * np.nan]), 100e-6)
        with self.assertRaises(MeasureError):
            region_margins(self.time, np.column_stack([self.triode]), 1.0)
        with self.assertRaises(MeasureError):
            worst_devices(["one"], [], 1)


if __name__ == "__main__":
    unittest.main()
