#!/usr/bin/env python3
# ==================================================================================================
# budget.py  Residual offset budget in the offset run's own samples
# ==================================================================================================
"""Reads the budget terms that the offset bench prints for each mismatch sample at its trip point
at vcm 1.0 V, and prints |mean| + 3 sigma of each term, of the rest and of the trip.

Usage: budget.py SIM_FOLDER CORNER...
"""

import glob
import math
import os
import re
import sys

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# terms in the order of the table; the second storage's step is read where the bench prints it
TERMS = [
    ("Latch", "budget_latch_mv"),
    ("Gain stage", "budget_gain_mv"),
    ("Injection", "budget_injection_mv"),
    ("Second injection", "budget_injection2_mv"),
]
GAINS = [("A1k at clk", "a1k"), ("Gain to gp - gn at clk", "gain_latch")]
REST = "budget_rest_mv"
TRIP = "budget_trip_mv"


class Garbled(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Reading the run
# --------------------------------------------------------------------------------------------------

def read_log(text):
    """The budget's figures that one sample's log prints, each once and each a finite number.
    Other lines (the meas results of each cycle among them) are left alone."""
    wanted = {name for _, name in TERMS + GAINS} | {REST, TRIP}
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in values:
            raise Garbled(f"{name} is printed twice")
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise Garbled(f"{name} = {value} is not a number")
        values[name] = float(value)
    return values


def samples(folder, corner):
    """The figures of every sample of the offset run at one corner."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "offset", corner + "_sample_*", "run.log")))
    if not logs:
        raise Garbled(f"no offset samples at {corner} in {folder}")
    runs = []
    for log in logs:
        with open(log, encoding="utf-8", errors="replace") as handle:
            try:
                runs.append(read_log(handle.read()))
            except Garbled as error:
                raise Garbled(f"{log}: {error}") from error
    return runs


def column(runs, name):
    values = [run[name] for run in runs if name in run]
    if len(values) != len(runs):
        raise Garbled(f"{name} is missing from {len(runs) - len(values)} of {len(runs)} samples")
    return values


# --------------------------------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------------------------------

def mean(values):
    return sum(values) / len(values)


def sigma(values):
    if len(values) < 2:
        raise Garbled("a spread needs two samples or more")
    centre = mean(values)
    return math.sqrt(sum((v - centre) ** 2 for v in values) / (len(values) - 1))


def spread(values):
    """|mean| + 3 sigma."""
    return abs(mean(values)) + 3 * sigma(values)


def budget(runs):
    """Gains, terms, rest and trip of one corner; the rest must close the sum in every sample."""
    present = [(title, name) for title, name in TERMS if any(name in run for run in runs)]
    terms = {name: column(runs, name) for _, name in present}
    rest = column(runs, REST)
    trip = column(runs, TRIP)
    for index in range(len(runs)):
        total = sum(values[index] for values in terms.values()) + rest[index]
        if abs(total - trip[index]) > 1e-3 * max(1.0, abs(trip[index])):
            raise Garbled(f"sample {index + 1}: the terms and rest sum to {total}, not the trip {trip[index]}")
    return {
        "gains": [(title, mean(column(runs, name))) for title, name in GAINS],
        "terms": [(title, spread(terms[name])) for title, name in present],
        "rest": spread(rest),
        "trip": spread(trip),
        "samples": len(runs),
    }


def table(folder, corners):
    rows = [(corner, budget(samples(folder, corner))) for corner in corners]
    titles = [title for title, _ in rows[0][1]["gains"]] + [title for title, _ in rows[0][1]["terms"]]
    lines = ["| Corner | Samples | " + " | ".join(titles) + " | Rest | Trip at vcm 1.0 V |",
             "|---" * (len(titles) + 4) + "|"]
    for corner, result in rows:
        cells = [f"{value:.2f}" for _, value in result["gains"]]
        cells += [f"{value:.3f}" for _, value in result["terms"]]
        lines.append(f"| {corner} | {result['samples']} | " + " | ".join(cells)
                     + f" | {result['rest']:.3f} | {result['trip']:.3f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: budget.py SIM_FOLDER CORNER...")
    try:
        print(table(argv[1], argv[2:]))
    except (Garbled, OSError) as error:
        raise SystemExit(f"budget: {error}")


if __name__ == "__main__":
    main(sys.argv)
