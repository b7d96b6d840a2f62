# ==========================================================================
# tests/test_notes.py  unit tests of the note tables and run logs
# ==========================================================================
import os
import tempfile
import unittest

from measure import MeasureError
from measure.notes import list_table, printed_figures, write_section


class WriteSection(unittest.TestCase):
    def test_block_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "notes.rst")
            with open(path, "w") as out:
                out.write("head\n.. demo begin\nold\n.. demo end\ntail\n")
            write_section(path, "demo", ["new"])
            with open(path) as handle:
                self.assertEqual(handle.read(), "head\n.. demo begin\n\nnew\n\n.. demo end\ntail\n")

    def test_missing_or_reversed_markers_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "notes.rst")
            for text in ("head\n", ".. demo end\n.. demo begin\n", ".. demo begin\n.. demo begin\n.. demo end\n"):
                with open(path, "w") as out:
                    out.write(text)
                with self.assertRaises(MeasureError):
                    write_section(path, "demo", ["new"])


class ListTable(unittest.TestCase):
    def test_cells_under_headings(self):
        text = list_table("Demo", ["Figure", "tt"], [["cutoff (kHz)", "49.8"]])
        self.assertEqual(text, [".. list-table:: Demo", "   :header-rows: 1", "", "   * - Figure", "     - tt",
                                "   * - cutoff (kHz)", "     - 49.8", ""])

    def test_short_line_fails(self):
        with self.assertRaises(MeasureError):
            list_table("Demo", ["Figure", "tt", "slow"], [["cutoff (kHz)", "49.8"]])


class PrintedFigures(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "command.log")
        with open(path, "w") as out:
            out.write(text)
        return path

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "model_fc_r0_khz = 49.870\ncutoff_error_pct = -0.310\nfilter_fc_r0_khz = 49.79\n")
            figures = printed_figures(path, ["cutoff_error_pct", "model_fc_r0_khz"])
        self.assertEqual(figures, {"cutoff_error_pct": -0.31, "model_fc_r0_khz": 49.87})

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "model_fc_r0_khz = 49.870\n")
            with self.assertRaises(MeasureError):
                printed_figures(path, ["model_fc_r0_khz", "model_hd3_dbc"])

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("model_hd3_dbc = nan\n", "model_hd3_dbc = -70.1.2\n"):
                path = self.write(folder, text)
                with self.assertRaises(MeasureError):
                    printed_figures(path, ["model_hd3_dbc"])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                printed_figures(os.path.join(folder, "command.log"), ["model_hd3_dbc"])


if __name__ == "__main__":
    unittest.main()
