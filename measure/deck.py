# ==========================================================================
# measure/deck.py  ngspice runs of the command benches
# ==========================================================================
import os
import re
import subprocess

from . import MeasureError


def run_deck(directory, root, name, text, own_init=False):
    """Write name.sp into directory, run ngspice on it, keep its log, and return its output.

    With own_init, ngspice reads the start-up file .spiceinit of directory.
    """
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as out:
        out.write(text)
    env = dict(os.environ, ROOT=root)
    if own_init:
        env["SPICE_USERINIT_DIR"] = directory
    result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True, env=env)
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


def printed_value(text, name, source):
    """The number that an ngspice print gave as name = number in text."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasureError(f"{source}: {name} not printed")
    try:
        return float(found.group(1))
    except ValueError:
        raise MeasureError(f"{source}: {name} printed as {found.group(1)}, not a number") from None


def inline_includes(text, root, depth=0):
    """text with $ROOT filled in and every .include of a file under root replaced by its text.

    ngspice reads an included file as it is, so a $ROOT inside it (the
    controller's compiled RTL, say) would stay unfilled.
    """
    if depth > 8:
        raise MeasureError("includes nest more than eight deep")
    lines = []
    for line in text.replace("$ROOT", root).split("\n"):
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found and os.path.abspath(found.group(1)).startswith(os.path.abspath(root) + os.sep):
            path = found.group(1)
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file")
            with open(path) as handle:
                lines.append(inline_includes(handle.read(), root, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def bench_body(root, bench, renames=None):
    """benches/bench without its title line and .end, with $ROOT filled in and its includes inlined.

    renames maps each output table that the bench writes to a new name; each
    must occur exactly once, like the .end.
    """
    path = os.path.join(root, "benches", bench)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        body = inline_includes(handle.read().split("\n", 1)[-1], root)
    body, ends = re.subn(r"^\.end\s*$", "", body, flags=re.MULTILINE)
    if ends != 1:
        raise MeasureError(f"benches/{bench}: {ends} .end lines, one expected")
    for old, new in (renames or {}).items():
        body, count = re.subn(rf"\b{re.escape(old)}\b", new, body)
        if count != 1:
            raise MeasureError(f"benches/{bench}: {old} found {count} times, once expected")
    return body
