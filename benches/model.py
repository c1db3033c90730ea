#!/usr/bin/env python3
# ==================================================================================================
# model.py  Model parameters, test-mode search and delay check
# ==================================================================================================
"""Runs the block simulations of one corner, the test-mode search on the channel model in Icarus,
and the whole channel at 1 mV of overdrive, and prints noise_error_pct and delay_error_pct. Two
chop-mode searches with a residual injected on top of the blocks' own then give
chop_residual_mv and chop_mean_mv.

Runs from the project's root as a sign-off command bench ($SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_VDD and $SIGNOFF_TEMP set).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
FAILURE = re.compile(r"(?i)^\s*(?:error\b|.*\bmeas\w*\b.*\bfailed\b|.*\bno convergence\b|.*did not close)")

# 84.13% of the normal distribution lies below one sigma
SIGMA_POINT = 0.841345
LSB_PER_SIGMA = 16
DELAY_LEVELS_V = (10e-3, 100e-3)
OVERDRIVE_V = 1e-3
SEED = 1
FLICKER_SEED = 2
CYCLE_LIMIT = 400000
WINDOW = 1024
INJECTED_V = 0.6e-3
CHOP_MODE_BIT = 0b10000
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")


class Failed(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Reading figures
# --------------------------------------------------------------------------------------------------

def figures(text, names):
    """{name: value} of the 'name = number' lines for every name asked; a missing name fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise Failed(f"no figure {', '.join(missing)} in the output")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise Failed(f"figure {', '.join(bad)} is not a number")
    return found


# --------------------------------------------------------------------------------------------------
# Model parameters
# --------------------------------------------------------------------------------------------------

def delay_fit(delay_low_ns, level_low, delay_high_ns, level_high, swing):
    """(t0, tau) in ns of t = t0 + tau * ln(swing / v) through two (level, delay) points."""
    if not 0 < level_low < level_high:
        raise Failed(f"delay levels {level_low} and {level_high} are not rising and positive")
    tau = (delay_low_ns - delay_high_ns) / math.log(level_high / level_low)
    if tau <= 0:
        raise Failed(f"the latch is not slower at the smaller level ({delay_low_ns} against {delay_high_ns} ns)")
    return delay_low_ns - tau * math.log(swing / level_low), tau


def input_offset(latch_offset_mv, latch_gain):
    """Model offset in volts: the decision is the sign of vin + offset, so it is minus the trip.
    The gain stage's own offset is held by the second storage, so only the latch's is left, referred
    by the gain that the chain has delivered 1 ns before clk."""
    if latch_gain <= 0:
        raise Failed(f"the gain to the latch {latch_gain} must be positive")
    return -latch_offset_mv / latch_gain * 1e-3


def crossing(code_below, count_below, code_above, count_above, target):
    """Code at which the count reaches the target, by interpolation between two recorded steps."""
    if code_above <= code_below:
        raise Failed(f"codes {code_below} and {code_above} do not rise")
    if not count_below < target <= count_above:
        raise Failed(f"counts {count_below} and {count_above} do not bracket {target}")
    return code_below + (target - count_below) / (count_above - count_below) * (code_above - code_below)


def finished(status, chopped):
    """Raise unless the status register shows a finished search of the asked mode, with no flag."""
    status = int(status)
    if status & 0b1100:
        raise Failed(f"the search ended with a flag raised (status {status})")
    if not status & 0b0010:
        raise Failed("the search did not raise done")
    if bool(status & CHOP_MODE_BIT) != chopped:
        raise Failed(f"the search ran {'out of' if chopped else 'in'} chop mode (status {status})")


def recovered(registers, window, lsb):
    """(offset, sigma) in volts from the recorded codes and counts of a finished search."""
    finished(registers["status"], chopped=False)
    half = crossing(registers["below_50_code"], registers["below_50_count"],
                    registers["above_50_code"], registers["above_50_count"], window / 2)
    sigma = crossing(registers["below_84_code"], registers["below_84_count"],
                     registers["above_84_code"], registers["above_84_count"], window * SIGMA_POINT)
    return -half * lsb, (sigma - half) * lsb


def chop_readings(registers, window, lsb):
    """(straight, crossed) offset readings in volts of a finished chop-mode search.

    Each state gets half of every window, so its 50% point is a quarter of the window. The counts
    are demodulated, so both states rise with the code and a reading is minus its crossing.
    """
    finished(registers["status"], chopped=True)
    readings = []
    for prefix in ("", "crossed_"):
        half = crossing(registers[f"{prefix}below_50_code"], registers[f"{prefix}below_50_count"],
                        registers[f"{prefix}above_50_code"], registers[f"{prefix}above_50_count"], window / 4)
        readings.append(-half * lsb)
    return tuple(readings)


def chop_errors(straight, crossed, injected):
    """(residual error, chopped mean) in volts: half the states' difference less the injected
    residual, and their mean."""
    return (straight - crossed) / 2 - injected, (straight + crossed) / 2


def larger(first, second):
    """The one of larger magnitude, with its sign."""
    return first if abs(first) >= abs(second) else second


def error_pct(measured, reference):
    if reference == 0:
        raise Failed("the reference of an error is zero")
    return (measured - reference) / reference * 100


# --------------------------------------------------------------------------------------------------
# Simulations
# --------------------------------------------------------------------------------------------------

def deck(path, channel=False):
    """A bench deck with the corner's header and netlist in place of its own includes."""
    lines = (ROOT / path).read_text().splitlines()
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {kit}"]
    if channel:
        top = (ROOT / "spice/centaz_channel.spice").read_text().splitlines()
        text += [line for line in top if not line.lower().startswith(".include")]
    for line in lines[1:]:
        lowered = line.strip().lower()
        if lowered.startswith(".include") or lowered.startswith(".param vdd"):
            continue
        text.append(line)
    return "\n".join(text) + "\n"


def run(command, folder, log, environment=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env={**os.environ, **(environment or {})})
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failed(f"{' '.join(map(str, command))} exited with {result.returncode} (see {log})")
    return result.stdout + result.stderr


def simulate(name, text, folder):
    (folder / f"{name}.sp").write_text(text)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", {"SPICE_USERINIT_DIR": str(folder)})
    for line in log.splitlines():
        if FAILURE.match(line):
            raise Failed(f"{name}: {line.strip()}")
    return log


REGISTERS = [f"{state}{side}_{point}_{kind}" for state in ("", "crossed_") for point in ("50", "84")
             for side in ("below", "above") for kind in ("code", "count")]


def search(folder, offset, sigma, gain, t0, tau, swing, lsb, chopped=False, flicker=0.0, name="search",
           seeds=(SEED, FLICKER_SEED)):
    """Registers of a test-mode search on the model, and the model's delay at 1 mV."""
    parameters = {"OFFSET_V": offset, "SIGMA_V": sigma, "FLICKER_V": flicker, "GAIN": gain, "T0_NS": t0,
                  "TAU_NS": tau, "VSW_V": swing, "LSB_V": lsb, "CHOP_MODE": int(chopped), "SEED": seeds[0],
                  "FLICKER_SEED": seeds[1], "LIMIT": CYCLE_LIMIT}
    defines = [f"-Psearch_tb.{key}={value!r}" for key, value in parameters.items()]
    sources = [ROOT / "benches/model/search_tb.sv", ROOT / "model/centaz_channel_model.sv",
               ROOT / "rtl/centaz_testmode.sv"]
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", *defines, *map(str, sources)], folder, f"{name}_build.log")
    output = run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    return figures(output, ["status", "cycles", "model_delay_ns", *REGISTERS])


# --------------------------------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------------------------------

def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise Failed(f"the sign-off environment lacks {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        swing = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise Failed(f"SIGNOFF_VDD is not a number ({os.environ['SIGNOFF_VDD']})")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                       "set numdgt=10\nset ngbehavior=hsa\n")

    # gains to the storage nodes and to the latch, at decision time
    gains = figures(simulate("gains", deck("benches/model/gains.sp"), folder), ["a1k", "latch_gain"])

    # latch offset, its gain at clk and delays; the gain stage's offset is stored
    latch = figures(simulate("latch", deck("benches/latch.sp"), folder),
                    ["gain", "offset_mv", "delay_10mv_ns", "delay_100mv_ns"])

    # input-referred noise from .noise and sampled kT/C, and the gain stage's and latch's flicker
    simulate("noise", deck("benches/noise.sp", channel=True), folder)
    terms = figures(run([sys.executable, str(ROOT / "benches/noise_terms.py"), str(folder / "noise.log")],
                        folder, "noise_terms.log"), ["input_uv", "flicker_1k_nv"])
    sigma = terms["input_uv"] * 1e-6
    flicker = terms["flicker_1k_nv"] * 1e-9

    offset = input_offset(latch["offset_mv"], gains["latch_gain"])
    t0, tau = delay_fit(latch["delay_10mv_ns"], DELAY_LEVELS_V[0], latch["delay_100mv_ns"], DELAY_LEVELS_V[1], swing)
    lsb = sigma / LSB_PER_SIGMA
    parameters = (gains["latch_gain"], t0, tau, swing, lsb)

    # test-mode search on the model
    registers = search(folder, offset, sigma, *parameters)
    found_offset, found_sigma = recovered(registers, WINDOW, lsb)

    # whole channel at 1 mV
    channel = figures(simulate("delay", deck("benches/model/delay.sp", channel=True), folder),
                      ["rise_ns", "fall_ns", "channel_delay_ns"])

    print(f"a1k = {gains['a1k']:.4f}")
    print(f"a2 = {latch['gain']:.4f}")
    print(f"latch_gain = {gains['latch_gain']:.4f}")
    print(f"model_offset_uv = {offset * 1e6:.3f}")
    print(f"t0_ns = {t0:.4f}")
    print(f"tau_ns = {tau:.4f}")
    print(f"swing_v = {swing:.4f}")
    print(f"flicker_1k_nv = {flicker * 1e9:.4f}")
    print(f"injected_uv = {sigma * 1e6:.3f}")
    print(f"recovered_uv = {found_sigma * 1e6:.3f}")
    print(f"recovered_offset_uv = {found_offset * 1e6:.3f}")
    print(f"search_cycles = {int(registers['cycles'])}")
    print(f"noise_error_pct = {error_pct(found_sigma, sigma):.3f}")
    print(f"model_delay_ns = {registers['model_delay_ns']:.4f}")
    print(f"channel_delay_ns = {channel['channel_delay_ns']:.4f}")
    print(f"delay_error_pct = {error_pct(registers['model_delay_ns'], channel['channel_delay_ns']):.3f}")
    sys.stdout.flush()
    report_chop(folder, offset, flicker, sigma, parameters)


def report_chop(folder, offset, flicker, sigma, parameters):
    """The chop figures, or the reason on stderr.

    A non-zero exit would void every figure of the run, the locked noise and delay ones too. A
    failed chop search therefore leaves its two figures unprinted, which fails their rows, and the
    bench still exits 0.
    """
    try:
        chop_searches(folder, offset, flicker, sigma, parameters)
    except Failed as reason:
        print(f"model: no chop figures, {reason}", file=sys.stderr)


def chop_searches(folder, offset, flicker, sigma, parameters):
    """Two chop-mode searches with the injected residual of each sign on top of the blocks' own."""
    lsb = parameters[-1]
    residuals, means = [], []
    for name, injected in (("chop_plus", INJECTED_V), ("chop_minus", -INJECTED_V)):
        try:
            registers = search(folder, offset + injected, sigma, *parameters, chopped=True, flicker=flicker, name=name)
            straight, crossed = chop_readings(registers, WINDOW, lsb)
        except Failed as reason:
            raise Failed(f"the search {name} failed: {reason}")
        residual, mean = chop_errors(straight, crossed, injected)
        print(f"{name}_cycles = {int(registers['cycles'])}")
        print(f"{name}_straight_uv = {straight * 1e6:.3f}")
        print(f"{name}_crossed_uv = {crossed * 1e6:.3f}")
        residuals.append(residual)
        means.append(mean)
    print(f"chop_residual_mv = {larger(*residuals) * 1e3:.5f}")
    print(f"chop_mean_mv = {larger(*means) * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except Failed as reason:
        print(f"model: {reason}", file=sys.stderr)
        sys.exit(1)
