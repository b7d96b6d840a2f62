#!/usr/bin/env python3
# ==========================================================================
# benches/tuned_record.py  long tuned-mode runs and their table in the notes
# ==========================================================================
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.getcwd())
from measure import MeasureError  # noqa: E402
from measure.notes import list_table, paragraph, simulate, write_section  # noqa: E402

ROOT = Path.cwd()
RUNS = ROOT / "build" / "tuned"
NOTES = ROOT / "doc" / "design_notes.rst"

ENDS = (-40, 105)

# bench, corner, settings, figures
RUNS_OF = ([("tuned", corner, {"temp": temp, "start_temp": temp}, ("fc_low_khz", "fc_high_khz", "vtune_from_start_mv"))
            for corner in ("tt", "slow", "fast") for temp in ENDS]
           + [("tuned", "tt", {"start_temp": 27}, ("fc_low_khz", "fc_high_khz", "vtune_from_start_mv")),
              ("tuned_lock", "tt", {"from_tune": 0}, ("lock_us", "ready_us", "ready_low_after_stop_us")),
              ("tuned_lock", "tt", {"from_tune": 1}, ("lock_us", "ready_us")),
              ("tune_step", "tt", {"start_temp": 27}, ("step_overshoot_pct", "step_pm_deg")),
              ("tuned_spur", "tt", {"start_temp": 27}, ("spur_dbc", "sideband_dbc")),
              ("tuned_hd3", "tt", {"start_temp": 27}, ("hd3_dbc",)),
              ("tuned_clock_stop", "tt", {"start_temp": 27}, ("drift_pct", "hold_after_stop_us",
                                                              "ready_high_while_stopped"))])


def run(item):
    bench, corner, settings, names = item
    label = "_".join([bench, corner] + [f"{key}{value}" for key, value in settings.items()])
    out = RUNS / label
    try:
        simulate(ROOT, bench, corner, 0, settings, [], out)
        logs = sorted(out.glob(f"spec/{bench}/*/run.log"))
        if len(logs) != 1:
            raise MeasureError(f"{len(logs)} run logs")
        text = logs[0].read_text(errors="replace")
        cells = []
        for name in names:
            found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            cells.append(found.group(1) if found else "not printed")
        return [bench, corner, ", ".join(f"{k} {v}" for k, v in settings.items())] + [
            "; ".join(f"{n} {c}" for n, c in zip(names, cells))]
    except MeasureError as error:
        return [bench, corner, ", ".join(f"{k} {v}" for k, v in settings.items()), f"failed: {error}"]


def main():
    workers = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    with ThreadPoolExecutor(workers) as pool:
        lines = list(pool.map(run, RUNS_OF))
    text = [paragraph(f"Schematic runs of make tuned, {len(lines)} in all, each with the figures that its "
                      "bench printed; a run that gave no figure says why."), ""]
    text += list_table("Long tuned-mode runs of make tuned", ["Bench", "Corner", "Settings", "Figures"], lines)
    write_section(NOTES, "tuned record", text)
    for line in lines:
        print(" | ".join(line))
    return 0


if __name__ == "__main__":
    sys.exit(main())
