#!/usr/bin/env python3
# ==========================================================================
# benches/model_figures.py  model HD3 and supply rejection into the notes
# ==========================================================================
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.notes import list_table, paragraph, printed_figures, simulate, write_section  # noqa: E402

BENCH = "model_figures"
OUT = ROOT / "build" / "model_figures"
NOTES = ROOT / "doc" / "design_notes.rst"
MARKER = "model figures"
CORNERS = ("tt", "slow", "fast")
SAMPLE_CORNER = "tt"
SAMPLES = 5

CORNER_FIGURES = (
    ("cutoff, low range, model (kHz)", "model_fc_r0_khz"),
    ("cutoff, low range, transistors (kHz)", "filter_fc_r0_khz"),
    ("cutoff, high range, model (kHz)", "model_fc_r1_khz"),
    ("cutoff, high range, transistors (kHz)", "filter_fc_r1_khz"),
    ("cutoff error, worse range (%)", "cutoff_error_pct"),
    ("HD3, model (dBc)", "model_hd3_dbc"),
    ("HD3, transistors (dBc)", "filter_hd3_dbc"),
    ("HD3, model less transistors (dB)", "hd3_difference_db"),
)
SAMPLE_FIGURES = (
    ("Model, low range (dB)", "model_supply_rejection_r0_db"),
    ("Transistors, low range (dB)", "filter_supply_rejection_r0_db"),
    ("Model, high range (dB)", "model_supply_rejection_r1_db"),
    ("Transistors, high range (dB)", "filter_supply_rejection_r1_db"),
)


# ==========================================================================
# Runs
# ==========================================================================

def read_run(folder, run, names):
    """(figures, failure) of one run folder; a run without every figure is a failure."""
    try:
        return printed_figures(Path(folder) / "spec" / BENCH / run / "command.log", names), ""
    except MeasureError as error:
        return None, str(error).replace(str(ROOT) + "/", "")


def run_all(cores):
    # one ngspice run for each core: the bench's own pool runs one job at a time
    environment = dict(os.environ, MODEL_WORKERS="1")
    start = time.monotonic()
    simulate(ROOT, BENCH, ",".join(CORNERS), 0, {}, [], OUT / "corners", cores, environment)
    names = [name for _, name in CORNER_FIGURES]
    corners = {corner: read_run(OUT / "corners", corner, names) for corner in CORNERS}
    simulate(ROOT, BENCH, SAMPLE_CORNER, SAMPLES, {}, [], OUT / "samples", cores, environment)
    names = [name for _, name in SAMPLE_FIGURES]
    samples = {number: read_run(OUT / "samples", f"{SAMPLE_CORNER}_sample_{number}", names)
               for number in range(1, SAMPLES + 1)}
    return corners, samples, time.monotonic() - start


# ==========================================================================
# Notes
# ==========================================================================

def failures_text(results, label):
    failed = [f"{label(key)} ({failure})" for key, (figures, failure) in results.items() if figures is None]
    if not failed:
        return []
    return [paragraph("Runs that gave no figures: " + "; ".join(failed) + "."), ""]


def notes_text(corners, samples, seconds, cores):
    lines = [[words] + [f"{figures[name]:.2f}" if figures else "failed" for figures, _ in corners.values()]
             for words, name in CORNER_FIGURES]
    corner_words = f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}"
    text = [paragraph(f"``make model-figures`` ran the model_figures bench (benches/model.py with the transistor "
                      f"filter's hd3 and supply decks) through ``signoff sim`` at {corner_words}, and over samples "
                      f"1 to {SAMPLES} at {SAMPLE_CORNER}, with the extracted gm_cell ({seconds / 60:.0f} minutes "
                      f"on {cores} cores). The model is fitted anew in every run. The first table gives the cutoffs "
                      f"and HD3 at 1 Vpp, 10 kHz, low range, and the second the supply rejection at 1 MHz of each "
                      f"sample. Every run is listed, failures too."), ""]
    text += list_table("Model against the transistors at each corner", ["Figure", *CORNERS], lines)
    text += failures_text(corners, str)

    lines = [[str(number)] + [f"{figures[name]:.1f}" if figures else "failed" for _, name in SAMPLE_FIGURES]
             for number, (figures, _) in samples.items()]
    measured = [figures for figures, _ in samples.values() if figures]
    if measured:
        lines.append(["worst"] + [f"{min(figures[name] for figures in measured):.1f}" for _, name in SAMPLE_FIGURES])
    text += list_table(f"Supply rejection at 1 MHz, {SAMPLE_CORNER}, mismatch samples",
                       ["Sample", *(words for words, _ in SAMPLE_FIGURES)], lines)
    text += failures_text(samples, lambda number: f"sample {number}")
    return text[:-1]


def main(argv):
    if len(argv) != 1 or not argv[0].isdigit() or int(argv[0]) < 1:
        print("usage: model_figures.py CORES", file=sys.stderr)
        return 2
    cores = int(argv[0])
    try:
        corners, samples, seconds = run_all(cores)
        text = notes_text(corners, samples, seconds, cores)
        write_section(NOTES, MARKER, text)
    except MeasureError as error:
        print(f"model_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    failed = [figures for figures, _ in [*corners.values(), *samples.values()] if figures is None]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
