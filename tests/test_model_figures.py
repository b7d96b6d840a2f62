# ==========================================================================
# tests/test_model_figures.py  unit tests of the model figure tables
# ==========================================================================
import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("model_figures", os.path.join(ROOT, "benches", "model_figures.py"))
model_figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_figures)

CORNER_NAMES = [name for _, name in model_figures.CORNER_FIGURES]
SAMPLE_NAMES = [name for _, name in model_figures.SAMPLE_FIGURES]


def corner_figures(offset):
    return {name: offset + number for number, name in enumerate(CORNER_NAMES)}, ""


def sample_figures(low, high):
    return dict(zip(SAMPLE_NAMES, (low, low - 3, high, high - 3))), ""


def cells(text, first):
    """The cells of the table line that starts with first."""
    start = text.index(f"   * - {first}")
    found = []
    for line in text[start + 1:]:
        if not line.startswith("     - "):
            break
        found.append(line[7:])
    return found


class Tables(unittest.TestCase):
    def test_corners_in_their_columns(self):
        corners = {"tt": corner_figures(0), "slow": corner_figures(100), "fast": corner_figures(200)}
        samples = {1: sample_figures(70, 50), 2: sample_figures(60, 55)}
        text = model_figures.notes_text(corners, samples, 600, 2)
        self.assertEqual(cells(text, "HD3, model (dBc)"), ["5.00", "105.00", "205.00"])
        self.assertIn("10 minutes on 2 cores", " ".join(text))

    def test_worst_sample_in_both_orders(self):
        corners = {corner: corner_figures(0) for corner in ("tt", "slow", "fast")}
        for samples in ({1: sample_figures(70, 50), 2: sample_figures(60, 55)},
                        {1: sample_figures(60, 55), 2: sample_figures(70, 50)}):
            text = model_figures.notes_text(corners, samples, 60, 2)
            self.assertEqual(cells(text, "worst"), ["60.0", "57.0", "50.0", "47.0"])

    def test_failed_run_listed(self):
        corners = {"tt": corner_figures(0), "slow": (None, "command.log: model_hd3_dbc not printed"),
                   "fast": corner_figures(200)}
        samples = {1: (None, "spec/model_figures/tt_sample_1/command.log: no such log"), 2: sample_figures(60, 55)}
        text = model_figures.notes_text(corners, samples, 60, 2)
        self.assertEqual(cells(text, "HD3, model (dBc)"), ["5.00", "failed", "205.00"])
        self.assertEqual(cells(text, "1"), ["failed"] * 4)
        self.assertEqual(cells(text, "worst"), ["60.0", "57.0", "55.0", "52.0"])
        joined = " ".join(text)
        self.assertIn("slow (command.log: model_hd3_dbc not printed)", joined)
        self.assertIn("sample 1 (spec/model_figures/tt_sample_1/command.log: no such log)", joined)

    def test_run_without_figures_is_a_failure(self):
        with tempfile.TemporaryDirectory() as folder:
            run = os.path.join(folder, "spec", "model_figures", "tt")
            os.makedirs(run)
            with open(os.path.join(run, "command.log"), "w") as out:
                out.write("model_fc_r0_khz = 49.87\n")
            figures, failure = model_figures.read_run(folder, "tt", CORNER_NAMES)
        self.assertIsNone(figures)
        self.assertIn("filter_fc_r0_khz not printed", failure)


if __name__ == "__main__":
    unittest.main()
