# ==========================================================================
# measure/statistics.py  spread of a figure over mismatch samples
# ==========================================================================
import csv
import math
import os
import re

from . import MeasureError
from .deck import printed_value


def read_sample_values(path, row, count):
    """Values of samples 1 to count of one row, from signoff's values.csv."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            sample = re.search(r"\bsample (\d+)$", line["where"] or "")
            if not sample:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: {row} {line['where']}: not a number: {line['value']}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {row} {line['where']}: {line['value']}")
            values[int(sample[1])] = value
    missing = [number for number in range(1, count + 1) if number not in values]
    if missing:
        raise MeasureError(f"{path}: {row} lacks samples {', '.join(map(str, missing))}")
    return [values[number] for number in range(1, count + 1)]


def distribution(dbc):
    """Worst, mean and sigma of levels in dBc, and the mean plus three sigma.

    Mean and sigma are taken over the linear amplitude ratios, so the
    estimate is that of an amplitude and the worst is the highest level.
    """
    if len(dbc) < 2:
        raise MeasureError("fewer than two samples")
    if not all(math.isfinite(value) for value in dbc):
        raise MeasureError("a sample is not a number")
    ratios = [10 ** (value / 20) for value in dbc]
    mean = sum(ratios) / len(ratios)
    sigma = math.sqrt(sum((ratio - mean) ** 2 for ratio in ratios) / (len(ratios) - 1))
    return {
        "worst": max(dbc),
        "mean_dbc": 20 * math.log10(mean),
        "sigma_dbc": 20 * math.log10(sigma) if sigma > 0 else -math.inf,
        "three_sigma_dbc": 20 * math.log10(mean + 3 * sigma),
    }


def read_printed_samples(folder, name, count):
    """Figure name as printed in the post.log of samples 1 to count under folder.

    folder holds one run folder for each sample, named ..._sample_N.
    """
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such folder")
    runs = {}
    for entry in os.listdir(folder):
        sample = re.search(r"_sample_(\d+)$", entry)
        if sample:
            runs[int(sample[1])] = os.path.join(folder, entry, "post.log")
    values = []
    for number in range(1, count + 1):
        if number not in runs or not os.path.isfile(runs[number]):
            raise MeasureError(f"{folder}: no post.log for sample {number}")
        with open(runs[number]) as handle:
            value = printed_value(handle.read(), name, runs[number])
        if not math.isfinite(value):
            raise MeasureError(f"{runs[number]}: {name} is {value}")
        values.append(value)
    return values
