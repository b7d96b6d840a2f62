# ==========================================================================
# measure/deck.py  ngspice runs of the command benches
# ==========================================================================
import os
import re
import subprocess

from . import MeasureError


def run_deck(directory, root, name, text):
    """Write name.sp into directory, run ngspice on it, keep its log, and return its output."""
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as out:
        out.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=root))
    output = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as log:
        log.write(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def committed_code(root):
    """The trim code that params/trim.spice commits."""
    path = os.path.join(root, "params", "trim.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError("params/trim.spice holds no trim_code")
    return int(found.group(1))
