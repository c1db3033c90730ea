#!/usr/bin/env python3
# ==================================================================================================
# chop_curve.py  Offset reading against injected residual on the model
# ==================================================================================================
"""Usage: chop_curve.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is a model bench run at tt_1v80_27c (its command.log and header.spice). The test-mode
search runs on the model at each injected residual, unchopped and in chop mode, and
OUT_FOLDER/chop_curve.csv receives the readings.
"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model

CORNER = "tt_1v80_27c"
RESIDUALS_MV = (-0.6, -0.4, -0.2, 0.0, 0.2, 0.4, 0.6)
WORKERS = 2
PARAMETERS = ["latch_gain", "t0_ns", "tau_ns", "swing_v", "model_offset_uv", "injected_uv", "flicker_1k_nv"]
COLUMNS = ["injected_mv", "unchopped_mv", "chopped_mv", "chopped_residual_mv", "unchopped_cycles", "chopped_cycles"]


# --------------------------------------------------------------------------------------------------
# Model parameters of the run
# --------------------------------------------------------------------------------------------------

def parameters(run_folder):
    header = run_folder / "header.spice"
    if not header.exists() or header.read_text().split("\n", 1)[0].strip() != f"* {CORNER}":
        raise model.Failed(f"{run_folder} is not a model bench run at {CORNER}")
    log = run_folder / "command.log"
    if not log.exists():
        raise model.Failed(f"{log} is missing")
    return model.figures(log.read_text(), PARAMETERS)


# --------------------------------------------------------------------------------------------------
# Searches
# --------------------------------------------------------------------------------------------------

def point(folder, found, index, residual_mv):
    """One row of the curve. Each point draws its own noise, so the spread of the readings shows."""
    sigma = found["injected_uv"] * 1e-6
    lsb = sigma / model.LSB_PER_SIGMA
    shape = (found["latch_gain"], found["t0_ns"], found["tau_ns"], found["swing_v"], lsb)
    offset = found["model_offset_uv"] * 1e-6 + residual_mv * 1e-3
    flicker = found["flicker_1k_nv"] * 1e-9
    seeds = (100 + index, 200 + index)

    plain = model.search(folder, offset, sigma, *shape, flicker=flicker, name=f"unchopped_{index}", seeds=seeds)
    reading, _ = model.recovered(plain, model.WINDOW, lsb)
    chopped = model.search(folder, offset, sigma, *shape, chopped=True, flicker=flicker, name=f"chopped_{index}",
                           seeds=seeds)
    straight, crossed = model.chop_readings(chopped, model.WINDOW, lsb)
    return {"injected_mv": residual_mv, "unchopped_mv": reading * 1e3, "chopped_mv": (straight + crossed) / 2 * 1e3,
            "chopped_residual_mv": (straight - crossed) / 2 * 1e3, "unchopped_cycles": int(plain["cycles"]),
            "chopped_cycles": int(chopped["cycles"])}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    run_folder, folder = Path(argv[1]), Path(argv[2]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = parameters(run_folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda item: point(folder, found, *item), enumerate(RESIDUALS_MV)))

    with open(folder / "chop_curve.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5f}" if isinstance(value, float) else value) for key, value in row.items()})
    for row in rows:
        print(", ".join(f"{key} = {value:.5f}" if isinstance(value, float) else f"{key} = {value}" for key, value in row.items()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except model.Failed as reason:
        print(f"chop_curve: {reason}", file=sys.stderr)
        sys.exit(1)
