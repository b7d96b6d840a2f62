# ==========================================================================
# tests/test_model.py  unit tests of the model fit and runs
# ==========================================================================
import math
import os
import shutil
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import MeasureError
from measure.model import (NAMES, PARAMETER_FILE, cell_fit, compile_model, coupling_fit, cutoff_error_pct,
                           join_branches, lag_fit, model_cutoff, model_hd3, node_fit, read_parameters,
                           write_parameters)

# Butterworth biquad of G = 5 uS: C1 = G / (sqrt(2) w0), C2 = 2 C1
G = 5e-6
C1_LOW = G / (math.sqrt(2) * 2 * math.pi * 50e3)


def expected_cutoff(values, side):
    """-3 dB point of the same loop from its transfer function, every cell lagged."""
    frequency = np.geomspace(1e3, 1e6, 200001)
    s = 2j * np.pi * frequency
    cell = G / (1 + s * values["CELL_LAG"])
    response = cell * cell / ((s * values[f"C1_{side}"] + cell) * s * values[f"C2_{side}"] + cell * cell)
    gain = 20 * np.log10(np.abs(response))
    return frequency[np.argmax(gain < gain[0] - 3)]


def biquad(**changes):
    values = {name: 0.0 for name in NAMES}
    values.update(VDD_FIT=3.3, VCM_FIT=1.4, TRIM_CODE=3, CELL_LAG=40e-9, BUFFER_GAIN=1.0, BUFFER_SHIFT=0.8)
    for code in range(8):
        values[f"G_CODE{code}"] = G
    # the model's C1 holds GQ's lag, which the node fit would have removed
    values.update(C1_LOW=C1_LOW, C2_LOW=2 * C1_LOW, C1_HIGH=C1_LOW / 4, C2_HIGH=C1_LOW / 2)
    values.update(changes)
    return values


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()
        self.path = os.path.join(self.directory, PARAMETER_FILE)

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_round_trip(self):
        write_parameters(self.path, biquad())
        values = read_parameters(self.path)
        self.assertEqual(values["TRIM_CODE"], 3)
        self.assertAlmostEqual(values["C2_LOW"] / values["C1_LOW"], 2.0, places=6)

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "no model parameter file"):
            read_parameters(self.path)

    def test_garbled_value(self):
        write_parameters(self.path, biquad())
        text = open(self.path).read().replace("= 5.000000000e-06", "= five", 1)
        open(self.path, "w").write(text)
        with self.assertRaisesRegex(MeasureError, "not a parameter line|not a number"):
            read_parameters(self.path)

    def test_missing_name(self):
        write_parameters(self.path, biquad())
        lines = [line for line in open(self.path) if "C2_HIGH" not in line]
        open(self.path, "w").writelines(lines)
        with self.assertRaisesRegex(MeasureError, "C2_HIGH"):
            read_parameters(self.path)

    def test_writer_refuses_gaps(self):
        values = biquad()
        del values["GX_LOW"]
        with self.assertRaisesRegex(MeasureError, "GX_LOW"):
            write_parameters(self.path, values)
        with self.assertRaisesRegex(MeasureError, "not finite"):
            write_parameters(self.path, biquad(GY_LOW=float("nan")))

    def test_compile_refuses_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "no model parameter file"):
            compile_model(self.directory)


class Fits(unittest.TestCase):
    def test_cell_fit(self):
        vdiff = np.linspace(-1.2, 1.2, 61)
        current = 8e-6 * vdiff * (1 - 0.006 * vdiff ** 2 - 0.014 * vdiff ** 4 + 0.0026 * vdiff ** 6) + 1e-9
        transconductance, a2, a3, a5, a7 = cell_fit(vdiff, current, 1.2)
        self.assertAlmostEqual(transconductance / 8e-6, 1.0, places=6)
        self.assertAlmostEqual(a2, 0.0, places=6)
        self.assertAlmostEqual(a5 / -0.014, 1.0, places=4)
        self.assertAlmostEqual(a7 / 0.0026, 1.0, places=4)
        self.assertAlmostEqual(a3 / -0.006, 1.0, places=4)

    def test_cell_fit_sign(self):
        vdiff = np.linspace(-1.2, 1.2, 61)
        _, a2, a3, _, _ = cell_fit(vdiff, 8e-6 * vdiff * (1 + 0.01 * vdiff + 0.006 * vdiff ** 2), 1.2)
        self.assertGreater(a3, 0)
        self.assertAlmostEqual(a2 / 0.01, 1.0, places=6)

    def test_cell_fit_short_sweep(self):
        vdiff = np.linspace(-0.5, 0.5, 21)
        with self.assertRaisesRegex(MeasureError, "does not cover"):
            cell_fit(vdiff, 8e-6 * vdiff, 1.2)

    def test_node_fit(self):
        frequency = np.geomspace(20e3, 1.2e6, 40)
        admittance = 2e-7 + 2j * np.pi * frequency * 11.2e-12
        conductance, capacitance = node_fit(frequency, admittance, 25e3, 100e3)
        self.assertAlmostEqual(conductance / 2e-7, 1.0, places=6)
        self.assertAlmostEqual(capacitance / 11.2e-12, 1.0, places=6)

    def test_node_fit_refuses_negative_capacitance(self):
        frequency = np.geomspace(20e3, 1.2e6, 40)
        with self.assertRaisesRegex(MeasureError, "not positive"):
            node_fit(frequency, 1e-7 - 2j * np.pi * frequency * 1e-12, 25e3, 100e3)

    def test_node_fit_garbled(self):
        frequency = np.geomspace(20e3, 1.2e6, 40)
        admittance = 2j * np.pi * frequency * 1e-12
        admittance[5] = np.nan
        with self.assertRaisesRegex(MeasureError, "nan"):
            node_fit(frequency, admittance, 25e3, 100e3)

    def test_lag_fit(self):
        frequency = np.geomspace(10e3, 2e6, 50)
        transconductance = 8e-6 / (1 + 2j * np.pi * frequency * 40e-9)
        self.assertAlmostEqual(lag_fit(frequency, transconductance, 1e6) / 40e-9, 1.0, delta=0.02)

    def test_lag_fit_lead(self):
        frequency = np.geomspace(10e3, 2e6, 50)
        self.assertLess(lag_fit(frequency, 8e-6 * (1 + 2j * np.pi * frequency * 40e-9), 1e6), 0)

    def test_coupling_fit(self):
        conductance, capacitance = coupling_fit(3e-7 + 2j * np.pi * 1e6 * 2e-14, 1e6)
        self.assertAlmostEqual(conductance / 3e-7, 1.0, places=9)
        self.assertAlmostEqual(capacitance / 2e-14, 1.0, places=9)
        with self.assertRaises(MeasureError):
            coupling_fit(complex(float("nan"), 0), 1e6)

    def test_cutoff_error_worst_in_both_orders(self):
        largest, errors = cutoff_error_pct([51.0, 190.0], [50.0, 200.0])
        self.assertAlmostEqual(largest, 5.0, places=6)
        self.assertAlmostEqual(errors[0], 2.0, places=6)
        largest, _ = cutoff_error_pct([190.0, 51.0], [200.0, 50.0])
        self.assertAlmostEqual(largest, 5.0, places=6)
        with self.assertRaises(MeasureError):
            cutoff_error_pct([50.0], [50.0, 200.0])


class Branches(unittest.TestCase):
    def test_joined_in_rising_order(self):
        up = np.array([[0.0, 0.1], [0.5, 1.5], [1.0, 3.0]])
        down = np.array([[0.0, 0.2], [-0.5, -1.0], [-1.0, -2.0]])
        joined = join_branches(down, up)
        self.assertEqual(joined[:, 0].tolist(), [-1.0, -0.5, 0.0, 0.5, 1.0])
        # the point at zero comes from the rising sweep
        self.assertEqual(joined[:, 1].tolist(), [-2.0, -1.0, 0.1, 1.5, 3.0])

    def test_swapped_or_offset_branches_fail(self):
        up = np.array([[0.0, 0.0], [0.5, 1.0]])
        down = np.array([[0.0, 0.0], [-0.5, -1.0]])
        with self.assertRaises(MeasureError):
            join_branches(up, down)
        with self.assertRaises(MeasureError):
            join_branches(down, up + [0.04, 0.0])
        with self.assertRaises(MeasureError):
            join_branches(down[:1], up)


class ModelRuns(unittest.TestCase):
    """A known Butterworth biquad run through the model itself."""

    def cutoffs(self, values, estimates=(50e3, 200e3)):
        directory = tempfile.mkdtemp()
        try:
            write_parameters(os.path.join(directory, PARAMETER_FILE), values)
            binary = compile_model(directory)
            with ThreadPoolExecutor(max_workers=4) as pool:
                low = model_cutoff(binary, directory, estimates[0], 0, pool, points=12)[0]
                high = model_cutoff(binary, directory, estimates[1], 1, pool, points=12)[0]
            return low, high, binary, directory
        except Exception:
            shutil.rmtree(directory)
            raise

    def test_known_cutoffs(self):
        values = biquad()
        low, high, _, directory = self.cutoffs(values)
        shutil.rmtree(directory)
        self.assertAlmostEqual(low / expected_cutoff(values, "LOW"), 1.0, delta=0.005)
        self.assertAlmostEqual(high / expected_cutoff(values, "HIGH"), 1.0, delta=0.005)

    def test_double_capacitance_halves_cutoff(self):
        nominal = biquad()
        doubled = biquad(C1_LOW=2 * C1_LOW, C2_LOW=4 * C1_LOW, C1_HIGH=C1_LOW / 2, C2_HIGH=C1_LOW)
        low, high, _, directory = self.cutoffs(doubled, (25e3, 100e3))
        shutil.rmtree(directory)
        self.assertAlmostEqual(low / expected_cutoff(nominal, "LOW"), 0.5, delta=0.03)
        self.assertAlmostEqual(high / expected_cutoff(nominal, "HIGH"), 0.5, delta=0.03)

    def test_crossing_outside_the_tones(self):
        with self.assertRaisesRegex(MeasureError, "outside"):
            self.cutoffs(biquad(), (100e3, 400e3))

    def test_hd3_of_a_cubic(self):
        directory = tempfile.mkdtemp()
        try:
            write_parameters(os.path.join(directory, PARAMETER_FILE),
                             biquad(**{f"A3_CODE{code}": -0.02 for code in range(8)}))
            binary = compile_model(directory)
            dbc, vpp = model_hd3(binary, directory, 10e3, 0.5, 400e-6)
        finally:
            shutil.rmtree(directory)
        self.assertAlmostEqual(vpp, 1.0, delta=0.02)
        # four cells of a3 = -0.02 at about 0.5 V peak: some -55 dBc, and no harmonic at all without a3
        self.assertLess(dbc, -45)
        self.assertGreater(dbc, -70)


if __name__ == "__main__":
    unittest.main()
