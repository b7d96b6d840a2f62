# ==========================================================================
# tests/test_statistics.py  unit tests of the mismatch spread figures
# ==========================================================================
import math
import os
import tempfile
import unittest

from measure import MeasureError
from measure.statistics import distribution, read_printed_samples, read_sample_values

CASES = os.path.join(os.path.dirname(__file__), "cases")


class SampleValues(unittest.TestCase):
    def test_samples_in_order(self):
        values = read_sample_values(os.path.join(CASES, "mismatch_values.csv"), "hd3_mismatch", 3)
        self.assertEqual(values, [-40.0, -60.0, -80.0])

    def test_missing_sample_fails(self):
        with self.assertRaises(MeasureError):
            read_sample_values(os.path.join(CASES, "mismatch_values.csv"), "hd3_mismatch", 4)

    def test_missing_row_fails(self):
        with self.assertRaises(MeasureError):
            read_sample_values(os.path.join(CASES, "mismatch_values.csv"), "cell_a3", 1)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_sample_values(os.path.join(CASES, "no_such_values.csv"), "hd3_mismatch", 1)

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            read_sample_values(os.path.join(CASES, "mismatch_garbled.csv"), "hd3_mismatch", 2)


class PrintedSamples(unittest.TestCase):
    def write(self, folder, logs):
        for number, text in logs.items():
            run = os.path.join(folder, f"tt_incm_0.0_sample_{number}")
            os.makedirs(run)
            with open(os.path.join(run, "post.log"), "w") as out:
                out.write(text)

    def test_samples_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, {2: "cell_a3_norm = -0.002\n", 10: "cell_a3_norm = 0.01\n",
                                1: "cell_g_us = 16.5\ncell_a3_norm = -0.012\n"})
            os.makedirs(os.path.join(folder, "tt_incm_0.0"))
            with self.assertRaises(MeasureError):
                read_printed_samples(folder, "cell_a3_norm", 3)
            for number in range(3, 10):
                self.write(folder, {number: f"cell_a3_norm = {number}e-3\n"})
            values = read_printed_samples(folder, "cell_a3_norm", 10)
        self.assertEqual(values[:3], [-0.012, -0.002, 0.003])
        self.assertEqual(values[-1], 0.01)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, {1: "cell_a3_norm = nan\n"})
            with self.assertRaises(MeasureError):
                read_printed_samples(folder, "cell_a3_norm", 1)
            with self.assertRaises(MeasureError):
                read_printed_samples(os.path.join(folder, "none"), "cell_a3_norm", 1)


class Distribution(unittest.TestCase):
    def test_known_answer(self):
        # amplitude ratios 1e-3 and 3e-3: mean 2e-3, sigma sqrt(2) 1e-3
        spread = distribution([-60.0, 20 * math.log10(3e-3)])
        self.assertAlmostEqual(spread["mean_dbc"], 20 * math.log10(2e-3), places=6)
        self.assertAlmostEqual(spread["sigma_dbc"], 20 * math.log10(math.sqrt(2) * 1e-3), places=6)
        self.assertAlmostEqual(spread["three_sigma_dbc"], 20 * math.log10((2 + 3 * math.sqrt(2)) * 1e-3), places=6)
        self.assertAlmostEqual(spread["worst"], 20 * math.log10(3e-3), places=6)

    def test_worst_both_orders(self):
        self.assertEqual(distribution([-70.0, -50.0, -60.0])["worst"], -50.0)
        self.assertEqual(distribution([-50.0, -70.0, -60.0])["worst"], -50.0)
        self.assertEqual(distribution([-60.0, -70.0, -50.0])["worst"], -50.0)

    def test_equal_samples_have_no_spread(self):
        spread = distribution([-60.0, -60.0])
        self.assertAlmostEqual(spread["three_sigma_dbc"], -60.0, places=9)

    def test_too_few_or_nan_fail(self):
        with self.assertRaises(MeasureError):
            distribution([-60.0])
        with self.assertRaises(MeasureError):
            distribution([-60.0, float("nan")])


if __name__ == "__main__":
    unittest.main()
