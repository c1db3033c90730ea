#!/usr/bin/env python3
# ==================================================================================================
# noise_terms.py  Input-referred noise terms from the noise bench log
# ==================================================================================================
"""Reads the log of benches/noise.sp and prints the input-referred noise, block by block.

Usage: noise_terms.py [LOG] (default: $SIGNOFF_DIR/run.log); the temperature comes from $SIGNOFF_TEMP.
"""

import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
DRIFT_LIMIT_MV = 1.0
DRIFTS = ("op_drift_mv", "on_drift_mv", "gp_drift_mv", "gn_drift_mv")

# The latch's integration node lies within this range; outside it the probe is on the wrong node.
CINT_RANGE_FF = (20.0, 500.0)
CLOSURE = 0.01

# frequency of each single-point .noise state
SPOT = {"preamp_1k": 1e3, "white_10m": 10e6, "held_1k": 1e3}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*(onoise\S*|frequency)\s*=\s*({NUMBER})\s*$")
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


class Garbled(Exception):
    pass


# --------------------------------------------------------------------------------------------------
# Reading the log
# --------------------------------------------------------------------------------------------------

def sections(text):
    """{state: {key: value}} of each '.noise' block, and {name: value} of the plain figures.

    A swept state holds rms volts (onoise_total...), a single-point state densities in V/rtHz
    (onoise_spectrum, onoise.DEVICE...) and its frequency.
    """
    states, figures, state = {}, {}, None
    for line in text.splitlines():
        marker = re.match(r"^\s*noise state (\w+)\s*$", line)
        if marker:
            state = None if marker[1] == "end" else marker[1]
            if state in states:
                raise Garbled(f"the state {state} appears twice")
            if state:
                states[state] = {}
            continue
        total = LINE.match(line)
        if total and state:
            if total[1] in states[state]:
                raise Garbled(f"{total[1]} appears twice in the state {state}")
            states[state][total[1]] = float(total[2])
        elif (figure := FIGURE.match(line)) and not state:
            figures[figure[1].lower()] = float(figure[2])
    return states, figures


def block_of(key):
    """The channel block that a noise source sits in, or 'bench' for the bench's own devices."""
    path = re.sub(r"^onoise(?:_total)?[._]?", "", key).split(".")
    if "xdut" in path[:-1]:
        name = path[path.index("xdut") + 1]
        return name[1:] if name.startswith("x") else name
    return "bench"


def by_block(totals):
    """{block: value} from the device terms, checked against the state's onoise_total or onoise_spectrum."""
    grand = [key for key in ("onoise_total", "onoise_spectrum") if key in totals]
    if len(grand) != 1:
        raise Garbled("a noise state needs exactly one of onoise_total and onoise_spectrum")
    grand = grand[0]
    keys = [key for key in totals if key.startswith("onoise") and key != grand]
    # A partial source (.id, .1overf, rbody_thermal) extends its device's key, and is already in that total.
    devices = [key for key in keys if not any(key.startswith(other + ".") or key.startswith(other + "_") for other in keys)]
    if not devices:
        raise Garbled("a noise state lists no device")
    squares = {}
    for key in devices:
        block = block_of(key)
        squares[block] = squares.get(block, 0.0) + totals[key] ** 2
    whole = totals[grand]
    if abs(math.sqrt(sum(squares.values())) - whole) > CLOSURE * whole:
        raise Garbled(f"the device terms do not add up to {grand} = {whole:g}")
    return {block: math.sqrt(value) for block, value in squares.items()}


# --------------------------------------------------------------------------------------------------
# Terms
# --------------------------------------------------------------------------------------------------

def spot(states, state):
    """The single-point state's values, after checking its frequency."""
    values = states[state]
    if "frequency" not in values:
        raise Garbled(f"the state {state} has no frequency")
    if abs(values["frequency"] - SPOT[state]) > 1e-6 * SPOT[state]:
        raise Garbled(f"the state {state} is at {values['frequency']:g} Hz, not {SPOT[state]:g} Hz")
    if values.get("onoise_spectrum", 0.0) <= 0:
        raise Garbled(f"the state {state} has no positive onoise_spectrum")
    return values


def density(blocks, state, names):
    """Root sum of squares of the named blocks' densities, each of which must be present."""
    missing = [name for name in names if name not in blocks]
    if missing:
        raise Garbled(f"the state {state} has no {', '.join(missing)} block")
    value = math.sqrt(sum(blocks[name] ** 2 for name in names))
    if value <= 0:
        raise Garbled(f"the state {state} gives no density for {', '.join(names)}")
    return value


def terms(text, temperature):
    states, figures = sections(text)
    for state in ("comparison", "autozero", *SPOT):
        if state not in states:
            raise Garbled(f"the log has no {state} state")
    gains = ("chain_gain", "preamp_gain", "chain_gain_10m")
    for name in (*DRIFTS, *gains, "latch_cint_ff"):
        if name not in figures:
            raise Garbled(f"the log has no {name}")
    for name in DRIFTS:
        if abs(figures[name]) > DRIFT_LIMIT_MV:
            raise Garbled(f"{name} = {figures[name]:g} mV: the comparison-state operating point has drifted")
    if any(figures[name] <= 0 for name in gains):
        raise Garbled("a gain is not positive")
    if not CINT_RANGE_FF[0] <= figures["latch_cint_ff"] <= CINT_RANGE_FF[1]:
        raise Garbled(f"the latch capacitance {figures['latch_cint_ff']:g} fF lies outside "
                      f"{CINT_RANGE_FF[0]:g} to {CINT_RANGE_FF[1]:g} fF")

    comparison = {block: value / figures["chain_gain"] for block, value in by_block(states["comparison"]).items()}
    # the bench sums both storages' held voltages already referred to the input
    stored = by_block(states["autozero"])
    kelvin = temperature + 273.15
    latch = math.sqrt(2 * BOLTZMANN * kelvin / (figures["latch_cint_ff"] * 1e-15)) / figures["chain_gain"]

    out = {f"comparison_{block}_uv": value * 1e6 for block, value in sorted(comparison.items())}
    out |= {f"stored_{block}_uv": value * 1e6 for block, value in sorted(stored.items())}
    out["comparison_uv"] = math.sqrt(sum(value ** 2 for value in comparison.values())) * 1e6
    out["stored_uv"] = math.sqrt(sum(value ** 2 for value in stored.values())) * 1e6
    out["latch_uv"] = latch * 1e6
    out["input_uv"] = math.sqrt(out["comparison_uv"] ** 2 + out["stored_uv"] ** 2 + out["latch_uv"] ** 2)

    # The held state's input does not reach gp/gn, so its gain stage and latch are referred by the
    # comparison state's in-band A1k*A2 (chain_gain, 1 MHz), well above the hold's corner.
    held = by_block(spot(states, "held_1k"))
    out["flicker_1k_nv"] = density(held, "held_1k", ("gain", "latch")) / figures["chain_gain"] * 1e9

    # Auto-zero removes the preamplifier's own 1 kHz density, which is printed for reference only.
    # It is read on dp/dn, where A1 (preamp_gain) is flat down to DC.
    preamp = by_block(spot(states, "preamp_1k"))
    out["preamp_removed_1k_nv"] = density(preamp, "preamp_1k", ("preamp",)) / figures["preamp_gain"] * 1e9

    # white part, whole chain above the flicker corners
    out["white_10m_nv"] = spot(states, "white_10m")["onoise_spectrum"] / figures["chain_gain_10m"] * 1e9
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    if "SIGNOFF_TEMP" not in os.environ:
        print("noise_terms: SIGNOFF_TEMP is not set", file=sys.stderr)
        return 2
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            found = terms(handle.read(), float(os.environ["SIGNOFF_TEMP"]))
    except (OSError, ValueError, Garbled) as error:
        print(f"noise_terms: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
