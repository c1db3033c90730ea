#!/usr/bin/env python3
# ==================================================================================================
# curves.py  Datasheet curves from the signoff sim runs
# ==================================================================================================
"""Usage: curves.py SIM_FOLDER PLOT_FOLDER [CURVE ...]

Reads the runs of `make datasheet-runs` under SIM_FOLDER and writes the datasheet's PNG curves,
with the chopping curve where `make chop-curve` has left its CSV. Named curves are drawn alone.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt_1v80_27c", "ss_1v70_m40c", "ff_1v90_125c"]
COLOURS = {"tt_1v80_27c": "tab:blue", "ss_1v70_m40c": "tab:orange", "ff_1v90_125c": "tab:red"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LATCH_LEVELS_MV = [1, 3, 10, 100]


class Missing(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Reading runs
# --------------------------------------------------------------------------------------------------

def figure(path, name):
    if not path.exists():
        raise Missing(f"{path} is missing")
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", path.read_text(), re.M)
    if not found:
        raise Missing(f"{path} has no {name}")
    return float(found[-1])


def samples(folder, bench, corner, name):
    runs = sorted(folder.glob(f"spec/{bench}/{corner}_sample_*/run.log"))
    if not runs:
        raise Missing(f"no samples of {bench} at {corner} in {folder}")
    return [figure(run, name) for run in runs]


def steps(path):
    if not path.exists():
        raise Missing(f"{path} is missing")
    found = [(int(code), int(count)) for code, count in re.findall(r"^step (-?\d+) (\d+)$", path.read_text(), re.M)]
    if not found:
        raise Missing(f"{path} has no steps")
    return found


# --------------------------------------------------------------------------------------------------
# Curves
# --------------------------------------------------------------------------------------------------

def residual_offset(sim, plots):
    figure_, axes = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        values = samples(sim / "datasheet_offset", "offset", corner, "residual_mv")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        spread = [index + (k % 10 - 4.5) * 0.03 for k in range(len(values))]
        axes.plot(spread, values, "o", ms=3, color=COLOURS[corner])
        axes.plot([index - 0.25, index + 0.25], [abs(mean) + 3 * sigma] * 2, color=COLOURS[corner])
        axes.plot([index - 0.25, index + 0.25], [-abs(mean) - 3 * sigma] * 2, color=COLOURS[corner])
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="black", ls="--", lw=1)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("residual offset (mV)")
    axes.set_title("Offset after auto-zero, 30 samples, extracted core", fontsize=10)
    axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(plots / "residual_offset.png", dpi=110)


def delay_overdrive(sim, plots):
    figure_, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        run = sim / "datasheet/spec/model" / corner / "command.log"
        gain = figure(run, "latch_gain")
        t0, tau = figure(run, "t0_ns"), figure(run, "tau_ns")
        latch = sim / "datasheet/spec/latch" / corner / "run.log"
        delays = [figure(latch, f"delay_{level}mv_ns") for level in LATCH_LEVELS_MV]
        inputs = [level / gain for level in LATCH_LEVELS_MV]
        axes.semilogx(inputs, delays, "o", color=COLOURS[corner], label=f"{corner} latch bench")
        swing = {"tt_1v80_27c": 1.8, "ss_1v70_m40c": 1.7, "ff_1v90_125c": 1.9}[corner]
        curve = [10 ** (k / 20) for k in range(-60, 21)]
        axes.semilogx(curve, [max(0.0, t0 + tau * math.log(swing / (gain * v * 1e-3))) for v in curve],
                      color=COLOURS[corner], lw=1)
        axes.semilogx([1.0], [figure(run, "channel_delay_ns")], "s", mfc="none", ms=8, color=COLOURS[corner])
    axes.set_xlabel("input overdrive (mV)")
    axes.set_ylabel("clk to out (ns)")
    axes.set_title("Delay: latch bench (dots), model (lines), channel at 1 mV (squares)", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(plots / "delay_overdrive.png", dpi=110)


NOISE_TERMS = [("comparison_preamp_uv", "preamp, comparison"), ("stored_preamp_uv", "preamp, stored"),
               ("comparison_sampler_uv", "sampler, comparison"), ("stored_sampler_uv", "sampler, stored"),
               ("comparison_gain_uv", "gain stage"), ("latch_uv", "latch kT/C"), ("input_uv", "total")]


def noise_terms(sim, plots):
    figure_, axes = plt.subplots(figsize=(6, 3.4))
    width = 0.27
    for index, corner in enumerate(CORNERS):
        post = sim / "datasheet_noise/spec/noise" / f"{corner}_temp_125.0" / "post.log"
        values = [figure(post, name) for name, _ in NOISE_TERMS]
        axes.bar([k + (index - 1) * width for k in range(len(values))], values, width, color=COLOURS[corner],
                 label=corner)
    axes.set_xticks(range(len(NOISE_TERMS)), [label for _, label in NOISE_TERMS], rotation=30, ha="right",
                    fontsize=8)
    axes.set_ylabel("input-referred (uVrms)")
    axes.set_title("Noise terms at 125 C, estimate from .noise and kT/C, extracted core", fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(plots / "noise_terms.png", dpi=110)


def testmode_counts(sim, plots):
    folder = sim / "datasheet/spec/model/tt_1v80_27c"
    found = steps(folder / "search.log")
    sigma_uv = figure(folder / "command.log", "injected_uv")
    lsb_uv = sigma_uv / 16
    centre = -figure(folder / "command.log", "recovered_offset_uv")
    shown = [(code * lsb_uv, count) for code, count in found if abs(code * lsb_uv - centre) <= 6 * sigma_uv]
    figure_, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot([x for x, _ in shown], [count for _, count in shown], "o", ms=3, color="tab:blue",
              label="recorded steps, 1024 decisions each")
    for level, label in ((512, "50%"), (862, "84%")):
        axes.axhline(level, color="black", ls="--", lw=0.8)
        axes.text(max(x for x, _ in shown), level + 15, label, fontsize=7, ha="right")
    axes.set_xlabel("applied difference inp - inn (uV)")
    axes.set_ylabel("count of out = 1")
    axes.set_title(f"Test-mode search on the model, tt_1v80_27c, sigma {sigma_uv:.1f} uV, LSB sigma/16",
                   fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure_.tight_layout()
    figure_.savefig(plots / "testmode_counts.png", dpi=110)


CHOP_CSV = "chop_curve/chop_curve.csv"


def chop_curve(sim, plots):
    path = sim / CHOP_CSV
    if not path.exists():
        raise Missing(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise Missing(f"{path} has no rows")
    injected = [row["injected_mv"] * 1e3 for row in rows]
    figure_, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(injected, [row["unchopped_mv"] * 1e3 for row in rows], "o-", ms=4, color="tab:orange",
              label="unchopped")
    axes.plot(injected, [row["chopped_mv"] * 1e3 for row in rows], "s-", ms=4, color="tab:blue",
              label="chopped, mean of both states")
    axes.set_xlabel("injected residual offset (uV)")
    axes.set_ylabel("offset reading (uV)")
    axes.set_title("Test-mode offset reading on the model, tt_1v80_27c, one search a point", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure_.tight_layout()
    figure_.savefig(plots / "chop_offset_reading.png", dpi=110,
                    metadata={"Description": "made by make chop-curve with doc/curves.py from build/sim/chop_curve"})


CURVES = {"residual_offset": residual_offset, "delay_overdrive": delay_overdrive, "noise_terms": noise_terms,
          "testmode_counts": testmode_counts, "chop_curve": chop_curve}


def main():
    if len(sys.argv) < 3 or any(name not in CURVES for name in sys.argv[3:]):
        sys.exit(__doc__)
    sim, plots = Path(sys.argv[1]), Path(sys.argv[2])
    plots.mkdir(parents=True, exist_ok=True)
    names = sys.argv[3:] or [name for name in CURVES if name != "chop_curve" or (sim / CHOP_CSV).exists()]
    try:
        for name in names:
            CURVES[name](sim, plots)
    except Missing as reason:
        sys.exit(f"curves: {reason}; run make datasheet-runs (or make chop-curve) first")


if __name__ == "__main__":
    main()
