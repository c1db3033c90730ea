#!/usr/bin/env python3
# ==================================================================================================
# offset_population.py  Residual offset population and its 3-sigma interval
# ==================================================================================================
"""Reads residual_mv from every sample of an offset run and prints |mean| + 3 sigma with a 90%
bootstrap interval.

Usage: offset_population.py FOLDER --corner CORNER --samples N [--first M]
"""

import argparse
import math
import os
import random
import re
import statistics
import sys

FIGURE = "residual_mv"
RESAMPLES = 10000
SEED = 1
CONFIDENCE = 0.90

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$")


class Garbled(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Reading the run
# --------------------------------------------------------------------------------------------------

def residual(text):
    """The one residual_mv that a sample's log prints."""
    found = [match[1] for match in map(LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise Garbled(f"{FIGURE} is printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise Garbled(f"{FIGURE} = {found[0]} is not a number")
    return float(found[0])


def residuals(folder, corner, samples):
    """residual_mv of samples 1 to N, which must all be present and readable."""
    values = []
    for sample in range(1, samples + 1):
        log = os.path.join(folder, "spec", "offset", f"{corner}_sample_{sample}", "run.log")
        try:
            with open(log, encoding="utf-8", errors="replace") as handle:
                values.append(residual(handle.read()))
        except OSError as error:
            raise Garbled(f"sample {sample}: {error}") from error
        except Garbled as error:
            raise Garbled(f"sample {sample}: {error}") from error
    extra = os.path.join(folder, "spec", "offset", f"{corner}_sample_{samples + 1}")
    if os.path.exists(extra):
        raise Garbled(f"the run holds more than {samples} samples")
    return values


# --------------------------------------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------------------------------------

def spread(values):
    """|mean| + 3 sigma, with sigma over n - 1, as the sign-off's 3sigma statistic."""
    if len(values) < 2:
        raise Garbled("at least two samples are needed")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, abs(mean) + 3 * sigma


def interval(values, resamples=RESAMPLES, seed=SEED, confidence=CONFIDENCE):
    """Percentile bootstrap of |mean| + 3 sigma, which carries the mean's error with sigma's."""
    draw = random.Random(seed)
    figures = sorted(spread(draw.choices(values, k=len(values)))[2] for _ in range(resamples))
    tail = (1 - confidence) / 2
    return quantile(figures, tail), quantile(figures, 1 - tail)


def quantile(ordered, share):
    """Linear interpolation between order statistics (the usual 'type 7' definition)."""
    position = share * (len(ordered) - 1)
    below = math.floor(position)
    above = min(below + 1, len(ordered) - 1)
    return ordered[below] + (position - below) * (ordered[above] - ordered[below])


# --------------------------------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="Residual offset population of an offset run")
    parser.add_argument("folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True, help="samples that the run must hold")
    parser.add_argument("--first", type=int, help="judge samples 1 to M only")
    options = parser.parse_args(argv[1:])

    try:
        values = residuals(options.folder, options.corner, options.samples)
        if options.first is not None:
            if not 2 <= options.first <= options.samples:
                raise Garbled(f"--first {options.first} lies outside 2 to {options.samples}")
            values = values[:options.first]
        mean, sigma, figure = spread(values)
        low, high = interval(values)
    except Garbled as error:
        print(f"offset_population: {error}", file=sys.stderr)
        return 1

    print(f"corner = {options.corner}")
    print(f"samples = {len(values)}")
    print(f"mean_mv = {mean:.6g}")
    print(f"sigma_mv = {sigma:.6g}")
    print(f"mean_3sigma_mv = {figure:.6g}")
    print(f"ci90_low_mv = {low:.6g}")
    print(f"ci90_high_mv = {high:.6g}")
    print(f"bootstrap = {RESAMPLES} resamples, seed {SEED}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
