# ==========================================================================
# measure/notes.py  runs outside CI and their tables in the notes
# ==========================================================================
import math
import subprocess
import textwrap
from pathlib import Path

from . import MeasureError
from .deck import printed_value

CONFIG = "signoff/railquietfilter.toml"


def simulate(root, bench, corner, samples, settings, extra, out, cores=1, environment=None):
    """Run signoff sim on one bench into out, keeping its output in out/signoff.log.

    A missed row or a failed run leaves exit 1, which the caller reads from
    the run folders; any other exit or a configuration error raises.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "-j", str(cores),
               "--out", str(out)] + extra
    for key, value in settings.items():
        command += ["--at", f"{key}={value}"]
    done = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=environment)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff.log").write_text(done.stdout)
    if done.returncode not in (0, 1) or "SIGNOFF ERROR" in done.stdout:
        raise MeasureError(f"signoff sim failed in {root} (exit {done.returncode}); see {out}/signoff.log")


def printed_figures(path, names):
    """The figures that a run's log printed as name = number, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    text = path.read_text(errors="replace")
    figures = {name: printed_value(text, name, str(path)) for name in names}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
    return figures


def paragraph(text):
    return textwrap.fill(text, width=100, break_on_hyphens=False)


def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        if len(line) != len(header):
            raise MeasureError(f"{title}: a line of {len(line)} cells under {len(header)} headings")
        text += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def write_section(path, marker, text):
    """Replace the lines between the marker's begin and end comments of path."""
    begin, end = f".. {marker} begin", f".. {marker} end"
    notes = Path(path).read_text()
    if notes.count(begin) != 1 or notes.count(end) != 1 or notes.index(begin) > notes.index(end):
        raise MeasureError(f"{path} has no single {begin} ... {end} block")
    head, _, rest = notes.partition(begin)
    _, _, tail = rest.partition(end)
    Path(path).write_text(head + begin + "\n\n" + "\n".join(text) + "\n\n" + end + tail)
