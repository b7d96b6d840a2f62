#!/usr/bin/env python3
# ==========================================================================
# benches/crossings.py  crossing runs of every block, one table
# ==========================================================================
import dataclasses
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
PARALLEL_RUNS = 2

# ==========================================================================
# Blocks, benches and conditions
# ==========================================================================

# startup rather than power for bias: only startup judges a settled start from
# the supply ramp and from both wrong states, which a stalled bias loop fails.
# hd3 rather than ac for sf_buffer: the follower runs out of headroom under the
# 1 Vpp output swing at low supply, which a small-signal run cannot show.
BLOCKS = [
    ("gm_cell",     "cell"),
    ("cmfb_dda",    "cmfb"),
    ("vds_replica", "vds_loop"),
    ("bias",        "startup"),
    ("cap_bank",    "ac"),
    ("sf_buffer",   "hd3"),
]

# longest first at tt (72, 39, 35, 28, 26 and 9 s), so both slots stay busy
SCHEDULE = ["vds_loop", "cmfb", "hd3", "startup", "cell", "ac"]


@dataclasses.dataclass(frozen=True)
class Condition:
    name: str
    corner: str
    settings: dict
    about: str


LOWEST_CODE = {"trim2": 0, "trim1": 0, "trim0": 0}

CONDITIONS = [
    Condition("slow_hot",           "slow",              {"temp": 105},                              "slow corner at 105 C"),
    Condition("fast_cold",          "fast",              {"temp": -40},                              "fast corner at -40 C"),
    Condition("fast_hot_low",       "fast",              {"temp": 105, "vdd": 3.0} | LOWEST_CODE,    "fast corner at 105 C, 3.0 V, trim code 0"),
    Condition("incm_high",          "tt",                {"incm": 0.1},                              "typical, input common mode 0.1 V above VCM"),
    Condition("incm_low",           "tt",                {"incm": -0.1},                             "typical, input common mode 0.1 V below VCM"),
    Condition("fast_wcs_passives",  "fast_wcs_passives", {},                                         "ff transistors, res and cap wcs, 3.6 V, 105 C"),
    Condition("slow_bcs_passives",  "slow_bcs_passives", {},                                         "ss transistors, res and cap bcs, 3.0 V, -40 C"),
    Condition("fast_hot_low_incm",  "fast",              {"temp": 105, "vdd": 3.0, "incm": 0.1} | LOWEST_CODE,
              "fast corner at 105 C, 3.0 V, trim code 0, input common mode 0.1 V high (review R6)"),
]

# signoff sweeps every value of a row's at, so each parameter that a row of the
# bench sets is held at one value here, and temp at the corner's, to get one run.
HELD = {"range_sel": 0, "incm": 0, "vpp": 1}

NOT_TAKEN = {
    ("vds_loop", "incm"): "the bench holds the cell inputs at VCM, so input common mode does not reach it",
}


@dataclasses.dataclass
class Run:
    condition: Condition
    block: str
    bench: str
    settings: dict = dataclasses.field(default_factory=dict)
    values: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    skipped: str = ""
    unapplied: str = ""
    fallback: bool = False
    seconds: float = 0.0


# ==========================================================================
# Configuration
# ==========================================================================


def read_config(path, found, seen):
    if path in seen:
        return
    seen.add(path)
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        read_config(other, found, seen)
    origin = "locked" if path.endswith(".limits.toml") else "project"
    found["rows"] += [dict(row, origin=origin) for row in data.get("spec", [])]
    found["corners"] |= {corner["name"]: corner for corner in data.get("corner", [])}
    found["benches"] |= {bench["name"]: bench for bench in data.get("bench", [])}


def rows_of(config, bench):
    return [row for row in config["rows"] if row.get("figure", "").rpartition(".")[0] == bench]


def values_of(setting):
    return setting if isinstance(setting, list) else [setting]


# ==========================================================================
# Runs
# ==========================================================================


def settings_of(run, config):
    corner = config["corners"].get(run.condition.corner)
    if corner is None:
        raise ValueError(f"no configuration in {CONFIG} has the corner {run.condition.corner}")
    if run.bench not in config["benches"]:
        raise ValueError(f"{CONFIG} has no bench {run.bench}")
    settings = {"temp": corner["temp"]}
    for row in rows_of(config, run.bench):
        for key in row.get("at", {}):
            key = key.lower()
            if key in ("temp", "vdd") or key in run.condition.settings:
                continue
            if key not in HELD:
                raise ValueError(f"row {row['name']} sets {key}, which the runner holds at no value")
            settings[key] = HELD[key]
    return settings | run.condition.settings


def simulate(run, config):
    folder = OUT / "runs" / f"{run.condition.name}.{run.bench}"
    (ROOT / folder.parent).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        run.settings = settings_of(run, config)
        command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.condition.corner, "-j", "1", "--out", str(folder)]
        for key, value in run.settings.items():
            command += ["--at", f"{key}={value}"]
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except (OSError, ValueError) as error:
        run.fault = str(error)
        return run
    finally:
        run.seconds = time.monotonic() - start
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "signoff.log").write_text(done.stdout)
    read_output(run, done.stdout, done.returncode)
    run.unapplied = unapplied(run, folder)
    logs = (ROOT / folder / "spec" / run.bench).glob("*/run.log")
    run.fallback = any("Transient op finished" in log.read_text(errors="replace") for log in logs)
    for row in rows_of(config, run.bench):
        quantity = row["figure"].rpartition(".")[2].lower()
        if not run.fault and quantity not in run.values:
            run.fault = f"the figure {quantity} of row {row['name']} was not printed; see {folder}/signoff.log"
    return run


def read_output(run, text, status):
    # signoff sim exits 1 for a missed row too, and the runner judges the rows
    # itself, so only a fault in the run's own line or a higher status fails it.
    summary = re.search(rf"(?m)^{re.escape(run.bench)} {re.escape(run.condition.corner)}(?: \S+=\S+)*: (.*)$", text)
    error = re.search(r"(?m)^SIGNOFF ERROR: (.*)$", text)
    if error or status not in (0, 1) or not summary:
        run.fault = f"signoff: {error[1] if error else 'no line for the run'} (exit {status})"
        return
    values = {}
    pieces = summary[1].split(", ")
    pieces[-1] = re.sub(r" and \d+ more$", "", pieces[-1])
    for piece in pieces:
        figure = re.fullmatch(r"(\w+)=(\S+)", piece)
        if not figure:
            run.fault = summary[1]
            return
        values[figure[1].lower()] = figure[2]
    run.values = values


def unapplied(run, folder):
    # A source with "dc {incm} sin(0 ...)" takes incm at the operating point
    # only, and its transient then runs at the sine's own offset. signoff
    # accepts such a deck, so the runner reads the deck that was run.
    decks = sorted((ROOT / folder / "spec" / run.bench).glob("*/run.sp"))
    text = decks[0].read_text() if decks else ""
    if not re.search(r"(?im)^\s*\.?tran\b", text):
        return ""
    for key in run.condition.settings:
        if key in ("temp", "vdd"):
            continue
        sources = []
        for line in re.findall(r"(?im)^[vi]\S*[ \t].*$", text):
            function = re.search(r"(?i)\b(?:sin|pulse|pwl|exp|sffm|am)\s*\(([^)]*)\)", line)
            if function and re.search(rf"(?i)\b{key}\b", line) and not re.search(rf"(?i)\b{key}\b", function[1]):
                sources.append(line.split()[0])
        if sources:
            return (f"{key} sets only the DC value of {', '.join(sources)}, whose transient function ignores it, "
                    f"so the transient runs are not at this condition")
    return ""


def run_all(runs, config):
    waiting = [run for run in sorted(runs, key=lambda run: SCHEDULE.index(run.bench)) if not run.skipped]
    total = len(waiting)
    busy = set()
    finished = []
    lock = threading.Condition()

    def take():
        with lock:
            while waiting:
                ready = next((run for run in waiting if run.bench not in busy), None)
                if ready:
                    waiting.remove(ready)
                    busy.add(ready.bench)
                    return ready
                lock.wait()
            return None

    def work():
        while run := take():
            # a runner error is the run's failure, and must still free the bench
            try:
                simulate(run, config)
            except Exception as error:
                run.fault = f"runner: {error!r}"
            with lock:
                busy.discard(run.bench)
                finished.append(run)
                state = "FAILED" if run.fault or run.unapplied else "done"
                print(f"[{len(finished)}/{total}] {run.condition.name} {run.bench}: {state} in {run.seconds:.0f} s",
                      file=sys.stderr, flush=True)
                lock.notify_all()

    # one signoff sim at a time for each bench, each with one ngspice run
    workers = [threading.Thread(target=work) for _ in range(PARALLEL_RUNS)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()


# ==========================================================================
# Judgement
# ==========================================================================


def limit_of(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        bound = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        bound = f"at least {low:g}{unit}"
    elif high is not None:
        bound = f"at most {high:g}{unit}"
    else:
        bound = "no limit"
    kind = row["origin"] + ", stretch" * bool(row.get("stretch"))
    return f"{row['name']} ({kind}): {bound}"


def contains(choices, value):
    try:
        return any(abs(float(choice) - float(value)) < 1e-9 for choice in choices)
    except (TypeError, ValueError):
        return value in choices


def judge(row, run):
    value = run.values.get(row["figure"].rpartition(".")[2].lower())
    outside = []
    for key, setting in row.get("at", {}).items():
        key = key.lower()
        here = run.settings.get(key)
        if here is None or contains(values_of(setting), here):
            continue
        if key in ("temp", "vdd") or key in run.condition.settings:
            outside.append(f"outside the row's {key} ({', '.join(map(str, values_of(setting)))})")
        else:
            return "not judged: the row is taken at " + ", ".join(f"{name}={choice}" for name, choice in row["at"].items())
    if row.get("corners") and run.condition.corner not in row["corners"]:
        outside.insert(0, f"outside the row's corners ({', '.join(row['corners'])})")
    if value is None:
        return "FAILED: not printed"
    numbers = [float(part) for part in value.split("(")[0].split("..") if re.fullmatch(r"[-+.\deE]+", part)]
    if not numbers or not all(number == number for number in numbers):
        return "FAILED: no value"
    if row.get("min") is None and row.get("max") is None:
        word = "shown"
    elif all((row.get("min") is None or number >= row["min"]) and (row.get("max") is None or number <= row["max"]) for number in numbers):
        word = "held"
    else:
        word = "missed"
    return ", ".join([word, *outside])


def lines_of(run, config):
    rows = rows_of(config, run.bench)
    where = [run.condition.name, f"{run.bench} ({run.block})"]
    if run.skipped:
        return [where + ["none", "not run", "none", f"not applicable: {run.skipped}"]]
    if run.fault:
        return [where + ["run", run.fault, "none", "FAILED"]] + [
            where + [row["figure"].rpartition(".")[2], "none", limit_of(row), "FAILED: no run"] for row in rows]
    lines = [where + ["run", "condition not applied", "none", f"FAILED: {run.unapplied}"]] if run.unapplied else []
    # signoff notes this in a full run only, and a latch can then sit unsettled
    lines += [where + ["operating point", "transient fallback", "none",
                       "note: ngspice found the operating point only through its transient fallback"]] if run.fallback else []
    for figure, value in run.values.items():
        named = [row for row in rows if row["figure"].rpartition(".")[2].lower() == figure]
        lines += [where + [figure, value, limit_of(row), "FAILED: condition not applied" if run.unapplied else judge(row, run)]
                  for row in named]
        lines += [where + [figure, value, "none", "recorded"]] * (not named)
    return lines


# ==========================================================================
# Table
# ==========================================================================


def cell_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    return "\\" + text if re.match(r"[-+*](\s|$)|\d+[.)]\s", text) else text


def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        text += [f"   * - {cell_text(line[0])}"] + [f"     - {cell_text(cell)}" for cell in line[1:]]
    return text + [""]


def report(runs, config, seconds):
    title = "Crossing runs of railquietfilter"
    text = ["=" * len(title), title, "=" * len(title), ""]
    text += [f"Each block's bench was run once at each condition with {CONFIG}, which adds the passive corners to "
             f"the sign-off configuration. Every run is at the low range (range_sel = 0) and at the committed trim "
             f"code unless its condition says otherwise. The conditions are listed in the table below.", ""]
    text += list_table("Conditions", ["Condition", "Corner", "Settings", "Description"],
                       [[condition.name, condition.corner, " ".join(f"{key}={value}" for key, value in condition.settings.items()) or "none",
                         condition.about] for condition in CONDITIONS if condition in [run.condition for run in runs]],
                       [20, 18, 30, 50])
    lines = [line for run in runs for line in lines_of(run, config)]
    held = sum(line[5].startswith("held") for line in lines)
    missed = sum(line[5].startswith("missed") for line in lines)
    failed = [run for run in runs if run.fault or any(line[5].startswith("FAILED") for line in lines_of(run, config))]
    skipped = sum(bool(run.skipped) for run in runs)
    text += [f"The figures of every run and the rows that name them are listed in the table below. "
             f"Of {len(runs) - skipped} runs, {len(failed)} failed, and {skipped} did not apply. "
             f"{held} row checks held and {missed} missed. The runs took {seconds:.0f} s.", ""]
    text += list_table("Figures and rows", ["Condition", "Bench", "Figure", "Value", "Limit", "Held or missed"], lines,
                       [16, 18, 24, 12, 36, 30])
    if failed:
        text += ["The runs that failed are listed below.", ""]
        text += [f"* {run.condition.name} {run.bench}: {cell_text(run.fault or run.unapplied or 'a figure that a row names has no value')}"
                 for run in failed] + [""]
    return "\n".join(text), bool(failed)


# ==========================================================================
# Main
# ==========================================================================


def main(argv):
    known = {condition.name: condition for condition in CONDITIONS}
    if unknown := [name for name in argv if name not in known]:
        print(f"usage: crossings.py [CONDITION ...]; unknown {', '.join(unknown)}; known: {', '.join(known)}", file=sys.stderr)
        return 2
    chosen = [known[name] for name in argv] or CONDITIONS
    config = {"rows": [], "corners": {}, "benches": {}}
    read_config(CONFIG, config, set())

    runs = []
    for condition in chosen:
        for block, bench in BLOCKS:
            run = Run(condition, block, bench)
            run.skipped = next((why for (name, key), why in NOT_TAKEN.items() if name == bench and key in condition.settings), "")
            runs.append(run)

    start = time.monotonic()
    run_all(runs, config)
    text, failed = report(runs, config, time.monotonic() - start)
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / "table.rst").write_text(text)
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
