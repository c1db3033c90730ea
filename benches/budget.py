# ==================================================================================================
# budget.py  Residual offset budget by block from latch and offset runs
# ==================================================================================================

import glob
import math
import os
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder, bench, corner):
    """Every sample's printed figures of one bench at one corner."""
    runs = []
    for log in sorted(glob.glob(os.path.join(folder, "spec", bench, corner + "_sample_*", "run.log"))):
        values = {}
        with open(log) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
        runs.append(values)
    if not runs:
        raise SystemExit(f"no {bench} samples at {corner} in {folder}")
    return runs


def column(runs, name):
    values = [run[name] for run in runs if name in run]
    if len(values) != len(runs):
        raise SystemExit(f"{name} is missing from {len(runs) - len(values)} of {len(runs)} samples")
    return values


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    centre = mean(values)
    return math.sqrt(sum((v - centre) ** 2 for v in values) / (len(values) - 1))


def main(folder, corners):
    print("| Corner | Samples | A1k | A2 | Gain stage | Latch | Injection | Sum of terms | Rest | Channel 3 sigma | Channel |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        latch = figures(folder, "latch", corner)
        offset = figures(folder, "offset", corner)
        a1k = mean(column(offset, "a1k"))
        a2 = mean(column(latch, "gain"))

        # each term as 3 sigma at the channel's input
        gain_term = 3 * sigma(column(latch, "gain_offset_mv")) / a1k
        latch_term = 3 * sigma(column(latch, "offset_mv")) / (a1k * a2)
        injection_term = 3 * sigma(column(offset, "injection_mv"))
        total = math.sqrt(gain_term ** 2 + latch_term ** 2 + injection_term ** 2)

        # what the three terms leave of the channel's own spread
        residual = column(offset, "residual_mv")
        spread = 3 * sigma(residual)
        rest = math.sqrt(max(0.0, spread ** 2 - total ** 2))
        channel = abs(mean(residual)) + spread
        print(f"| {corner} | {len(offset)} | {a1k:.2f} | {a2:.2f} | {gain_term:.3f} | {latch_term:.3f} "
              f"| {injection_term:.3f} | {total:.3f} | {rest:.3f} | {spread:.3f} | {channel:.3f} |")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: budget.py SIM_FOLDER CORNER...")
    main(sys.argv[1], sys.argv[2:])
