# ==========================================================================
# tests/test_distortion.py  unit tests of the distortion figures
# ==========================================================================
import os
import unittest

import numpy as np

from measure import MeasureError
from measure.distortion import harmonic_distortion, intermodulation, largest_magnitude, product_levels, worst_point
from measure.table import read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(second, third, points=4001):
    time = np.linspace(0, 1e-3, points)
    signal = (0.5 * np.sin(2 * np.pi * 1e4 * time) + second * np.sin(2 * np.pi * 2e4 * time + 0.7)
              + third * np.sin(2 * np.pi * 3e4 * time + 0.3))
    return time, signal


def two_tone(lower_product, upper_product, stop=1.5e-3, points=30001, difference=0.0):
    # unequal tones, so a product set against the wrong tone shows
    time = np.linspace(0, stop, points)
    signal = (0.25 * np.sin(2 * np.pi * 9e3 * time) + 0.2 * np.sin(2 * np.pi * 11e3 * time + 1.1)
              + lower_product * np.sin(2 * np.pi * 7e3 * time + 0.4)
              + upper_product * np.sin(2 * np.pi * 13e3 * time + 2.0)
              + difference * np.sin(2 * np.pi * 2e3 * time + 0.9))
    return time, signal


def level(dbc):
    return 0.25 * 10 ** (dbc / 20)


class Harmonics(unittest.TestCase):
    def test_known_hd2_and_hd3(self):
        hd2, hd3, amplitude = harmonic_distortion(*tone(0.5e-3, 1e-3), 1e4, 8)
        self.assertAlmostEqual(hd2, -60.0, delta=0.05)
        self.assertAlmostEqual(hd3, -53.98, delta=0.05)
        self.assertAlmostEqual(amplitude, 0.5, delta=1e-4)

    def test_orders_not_swapped(self):
        hd2, hd3, _ = harmonic_distortion(*tone(1e-3, 0.5e-3), 1e4, 8)
        self.assertAlmostEqual(hd2, -53.98, delta=0.05)
        self.assertAlmostEqual(hd3, -60.0, delta=0.05)

    def test_missing_harmonic_at_floor(self):
        hd2, hd3, _ = harmonic_distortion(*tone(0.0, 1e-3), 1e4, 8)
        self.assertLess(hd2, -200)
        self.assertAlmostEqual(hd3, -53.98, delta=0.05)

    def test_garbled_waveform(self):
        time, signal = tone(0.5e-3, 1e-3)
        signal[100] = np.nan
        with self.assertRaisesRegex(MeasureError, "nan"):
            harmonic_distortion(time, signal, 1e4, 8)

    def test_no_fundamental(self):
        time = np.linspace(0, 1e-3, 4001)
        with self.assertRaisesRegex(MeasureError, "no fundamental"):
            harmonic_distortion(time, np.zeros_like(time), 1e4, 8)


class TwoTone(unittest.TestCase):
    def test_known_products(self):
        result = intermodulation(*two_tone(level(-60), level(-70)), 9e3, 11e3, 1e3)
        self.assertAlmostEqual(result["tone_low"], 0.25, delta=1e-4)
        self.assertAlmostEqual(result["tone_high"], 0.2, delta=1e-4)
        self.assertAlmostEqual(result["im3_low_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(result["im3_high_dbc"], -70.0, delta=0.05)

    def test_products_not_swapped(self):
        result = intermodulation(*two_tone(level(-70), level(-60)), 9e3, 11e3, 1e3)
        self.assertAlmostEqual(result["im3_low_dbc"], -70.0, delta=0.05)
        self.assertAlmostEqual(result["im3_high_dbc"], -60.0, delta=0.05)

    def test_finer_resolution(self):
        time, signal = two_tone(level(-60), level(-66), stop=4e-3, points=80001)
        result = intermodulation(time, signal, 9e3, 11e3, 250)
        self.assertAlmostEqual(result["im3_low_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(result["im3_high_dbc"], -66.0, delta=0.05)

    def test_other_products(self):
        _, _, levels = product_levels(*two_tone(0.0, 0.0, difference=level(-80)), 9e3, 11e3, 1e3,
                                      [(-1, 1), (1, -1), (3, 0), (1, 1)])
        self.assertAlmostEqual(levels[(-1, 1)], -80.0, delta=0.05)
        self.assertAlmostEqual(levels[(1, -1)], -80.0, delta=0.05)
        self.assertLess(levels[(3, 0)], -150)
        self.assertLess(levels[(1, 1)], -150)
        with self.assertRaisesRegex(MeasureError, "DC"):
            product_levels(*two_tone(0.0, 0.0), 9e3, 11e3, 1e3, [(11, -9)])

    def test_tone_off_the_grid(self):
        with self.assertRaisesRegex(MeasureError, "whole multiple"):
            intermodulation(*two_tone(0.0, 0.0), 9e3, 11e3, 2e3)

    def test_record_too_short(self):
        with self.assertRaisesRegex(MeasureError, "needed"):
            intermodulation(*two_tone(0.0, 0.0), 9e3, 11e3, 500)

    def test_missing_tone(self):
        time = np.linspace(0, 1.5e-3, 30001)
        with self.assertRaisesRegex(MeasureError, "missing"):
            intermodulation(time, 0.25 * np.sin(2 * np.pi * 9e3 * time), 9e3, 11e3, 1e3)

    def test_tones_in_wrong_order(self):
        with self.assertRaises(MeasureError):
            intermodulation(*two_tone(0.0, 0.0), 11e3, 9e3, 1e3)

    def test_garbled_record(self):
        data = read_table(os.path.join(CASES, "two_tone_backwards.txt"), 2)
        with self.assertRaisesRegex(MeasureError, "does not increase"):
            intermodulation(data[:, 0], data[:, 1], 9e3, 11e3, 1e3)


class WorstPoints(unittest.TestCase):
    def test_highest_in_both_orders(self):
        points = [{"swing": 1.0, "hd3": -60.0}, {"swing": 2.0, "hd3": -50.0}]
        self.assertEqual(worst_point(points, "hd3")["swing"], 2.0)
        self.assertEqual(worst_point(points[::-1], "hd3")["swing"], 2.0)

    def test_point_refusals(self):
        with self.assertRaises(MeasureError):
            worst_point([], "hd3")
        with self.assertRaisesRegex(MeasureError, "no hd3"):
            worst_point([{"hd2": -60.0}], "hd3")
        with self.assertRaisesRegex(MeasureError, "nan"):
            worst_point([{"hd3": -60.0}, {"hd3": float("nan")}], "hd3")

    def test_largest_magnitude_in_both_orders(self):
        self.assertEqual(largest_magnitude({"tt_sample_1": 0.01, "tt_sample_2": -0.03}), "tt_sample_2")
        self.assertEqual(largest_magnitude({"tt_sample_2": -0.03, "tt_sample_1": 0.01}), "tt_sample_2")
        self.assertEqual(largest_magnitude({"tt_sample_1": -0.01, "tt_sample_2": 0.03}), "tt_sample_2")
        self.assertEqual(largest_magnitude({"tt_sample_2": 0.03, "tt_sample_1": -0.01}), "tt_sample_2")

    def test_magnitude_refusals(self):
        with self.assertRaises(MeasureError):
            largest_magnitude({})
        with self.assertRaisesRegex(MeasureError, "not finite"):
            largest_magnitude({"tt_sample_1": 0.01, "tt_sample_2": float("nan")})


if __name__ == "__main__":
    unittest.main()
