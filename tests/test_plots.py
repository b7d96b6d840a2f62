# ==========================================================================
# tests/test_plots.py  unit tests of the datasheet plot inputs
# ==========================================================================
import importlib.util
import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plot_datasheet.py")

# the script lives in doc/, which is no package
_spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


def sweep(start, stop, points=41):
    return np.logspace(np.log10(start), np.log10(stop), points)


def write(path, text):
    with open(path, "w") as out:
        out.write(text)


def run_main(*argv):
    errors = io.StringIO()
    with redirect_stderr(errors), redirect_stdout(io.StringIO()):
        status = plots.main(list(argv))
    return status, errors.getvalue()


class Rejection(unittest.TestCase):
    def setUp(self):
        # gain 0 dB at 100 Hz falling to -1 dB at 10 kHz, so -0.5 dB at 1 kHz
        frequency = sweep(1e2, 1e4)
        self.gain = np.column_stack([frequency, -0.5 * np.log10(frequency / 1e2)])
        # AVDD gain -60 dB at 100 kHz rising to -20 dB at 10 MHz, so -40 dB at 1 MHz
        frequency = sweep(1e5, 1e7)
        self.leak = np.column_stack([frequency, -60 + 20 * np.log10(frequency / 1e5)])

    def test_known_answer(self):
        frequency, rejection = plots.rejection_curve(self.gain, self.leak)
        _, value = plots.worst_at({1: (frequency, rejection)}, 1e6)
        self.assertAlmostEqual(value, 39.5, places=6)
        self.assertAlmostEqual(rejection[0], 59.5, places=6)

    def test_twice_the_leak(self):
        leak = self.leak.copy()
        leak[:, 1] += 20 * np.log10(2)
        _, value = plots.worst_at({1: plots.rejection_curve(self.gain, leak)}, 1e6)
        self.assertAlmostEqual(value, 39.5 - 6.0206, places=3)

    def test_passband_outside_sweep(self):
        with self.assertRaises(MeasureError):
            plots.rejection_curve(self.gain[25:], self.leak)

    def test_frequency_backwards(self):
        with self.assertRaises(MeasureError):
            plots.rejection_curve(self.gain, self.leak[::-1])


class Worst(unittest.TestCase):
    frequency = sweep(1e5, 1e7)

    def flat(self, level):
        return self.frequency, np.full_like(self.frequency, level)

    def test_both_orders(self):
        self.assertEqual(plots.worst_at({1: self.flat(50.0), 2: self.flat(45.0)}, 1e6), (2, 45.0))
        self.assertEqual(plots.worst_at({1: self.flat(45.0), 2: self.flat(50.0)}, 1e6), (1, 45.0))

    def test_outside_sweep(self):
        with self.assertRaises(MeasureError):
            plots.worst_at({1: self.flat(50.0)}, 2e7)

    def test_nothing_to_choose(self):
        with self.assertRaises(MeasureError):
            plots.worst_at({}, 1e6)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, "values.csv")

    def test_values(self):
        write(self.path, "row,where,value,unit,netlist\n"
                         "hd3,tt range_sel=0,-70.024,dBc,schematic\n"
                         "hd3_2vpp,tt range_sel=0 vpp=2,-49.026,dBc,schematic\n")
        values = plots.read_values(self.path)
        self.assertEqual(plots.lookup(values, "hd3_2vpp", "tt range_sel=0 vpp=2"), -49.026)
        with self.assertRaises(MeasureError):
            plots.lookup(values, "hd3", "slow range_sel=0")

    def test_values_missing(self):
        with self.assertRaises(MeasureError):
            plots.read_values(self.path)

    def test_values_garbled(self):
        write(self.path, "row,where,value,unit,netlist\nhd3,tt range_sel=0,minus seventy,dBc,schematic\n")
        with self.assertRaises(MeasureError):
            plots.read_values(self.path)
        write(self.path, "row;where;value\nhd3;tt;-70\n")
        with self.assertRaises(MeasureError):
            plots.read_values(self.path)

    def test_printed(self):
        path = os.path.join(self.folder.name, "post.log")
        write(path, "fc_khz = 35.552\nvn_uvrms = 120.130\nlargest contributors: xmv 52.2%, xmbv 14.3%\n")
        self.assertEqual(plots.read_printed(path), {"fc_khz": 35.552, "vn_uvrms": 120.13})
        write(path, "hd3_dbc = nan-ish\n")
        with self.assertRaises(MeasureError):
            plots.read_printed(path)
        write(path, "post hd3: no points\n")
        with self.assertRaises(MeasureError):
            plots.read_printed(path)

    def test_run_folder(self):
        expected = os.path.join(self.folder.name, "supply", "tt_range_sel_1_sample_14")
        os.makedirs(expected)
        self.assertEqual(plots.run_folder(self.folder.name, "supply", "tt range_sel=1 sample 14"), expected)
        with self.assertRaises(MeasureError):
            plots.run_folder(self.folder.name, "supply", "tt range_sel=0 sample 14")

    def test_netlist_source(self):
        deck = os.path.join(self.folder.name, "run.sp")
        cells = os.path.join(self.folder.name, "cells.spice")
        write(deck, "* noise\nxdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0 railquietfilter_sch\n")
        write(cells, "* gm_cell, extracted by Magic\n")
        self.assertEqual(plots.netlist_source(self.folder.name), "schematic")
        write(deck, "* ac\nxdut AVDD 0 INP INN OUTP OUTN VCM IBIAS RANGE TRIM2 TRIM1 TRIM0 railquietfilter\n")
        self.assertEqual(plots.netlist_source(self.folder.name), "extracted gm_cell")
        write(cells, "* gm_cell\n")
        self.assertEqual(plots.netlist_source(self.folder.name), "schematic")

    def test_run_label(self):
        self.assertEqual(plots.run_label(self.folder.name, "R1"), "run R1 (signoff sim)")
        write(os.path.join(self.folder.name, "report.json"), "{}\n")
        runs = os.path.join(self.folder.name, "spec")
        os.makedirs(runs)
        self.assertEqual(plots.run_label(runs, "R1"), "run R1 (signoff run)")

    def test_corner_label(self):
        self.assertEqual(plots.corner_label("tt"), "tt (3.3 V, 27 C)")
        self.assertEqual(plots.corner_label("slow", 105), "slow (ss, 3.0 V, 105 C, passives wcs)")
        with self.assertRaises(MeasureError):
            plots.corner_label("cold")


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.runs = os.path.join(self.folder.name, "spec")
        self.out = os.path.join(self.folder.name, "doc")
        os.makedirs(self.out)

    def test_missing_runs(self):
        status, errors = run_main(self.runs, "--out", self.out, "--only", "hd3", "noise", "supply", "response")
        self.assertEqual(status, 1)
        self.assertIn("values.csv: no such file", errors)
        self.assertIn("response:", errors)
        self.assertEqual(os.listdir(self.out), [])

    def test_missing_phase(self):
        folder = os.path.join(self.runs, "ac", "tt_range_sel_0")
        os.makedirs(folder)
        frequency = sweep(1e2, 1e7, 251)
        np.savetxt(os.path.join(folder, "ac_gain.txt"),
                   np.column_stack([frequency, -10 * np.log10(1 + (frequency / 5e4) ** 4)]))
        write(os.path.join(folder, "post.log"), "fc_khz = 50.000\n")
        status, errors = run_main(self.runs, "--out", self.out, "--only", "response")
        self.assertEqual(status, 1)
        self.assertIn("ac_phase.txt: no such table", errors)
        self.assertEqual(os.listdir(self.out), [])

    def test_garbled_values(self):
        os.makedirs(self.runs)
        write(os.path.join(self.runs, "values.csv"), "row,where,value\nhd3,tt range_sel=0,--\n")
        status, errors = run_main(self.runs, "--out", self.out, "--only", "hd3")
        self.assertEqual(status, 1)
        self.assertIn("not a number", errors)
        self.assertEqual(os.listdir(self.out), [])

    def test_missing_gds(self):
        status, errors = run_main("--gds", os.path.join(self.folder.name, "gm_cell.gds"),
                                  "--out", self.out, "--only", "layout")
        self.assertEqual(status, 1)
        self.assertIn("make layout", errors)
        self.assertEqual(os.listdir(self.out), [])


if __name__ == "__main__":
    unittest.main()
