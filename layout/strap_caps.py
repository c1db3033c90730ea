# ==================================================================================================
# strap_caps.py  Capacitance that the assembly adds to its cells, from the extracted netlists
# ==================================================================================================
# Usage: strap_caps.py CHANNEL.spice LEAF_DIR RUN
#   CHANNEL.spice  the assembled channel's extracted netlist (signoff run signoff/centaz_channel.toml)
#   LEAF_DIR       the five leaf cells' extracted netlists (signoff run signoff/centaz_core.toml)
#   RUN            the run named in the comment of every line
#
# Sums the extracted capacitance of each pair of nets in the channel and in its cells alone (the
# cells' nets renamed as the flat channel netlist names them) and prints, as top-level capacitors
# on the bench's instance xdut, the difference: the ground capacitance of each net between cells
# and every coupling of 0.05 fF or more between a matched-pair strap and any other net. These are
# the lines between the markers in spice/centaz_channel.spice. Each value is scaled by the parameter
# straps, which a configuration sets to 1 where the cells are extracted alone and to 0 where the
# assembled channel is.

import collections
import os
import re
import sys

import channel

INSTANCES = {"xsampler": "centaz_sampler", "xpreamp": "centaz_preamp", "xgain": "centaz_gain",
             "xlatch": "centaz_latch", "xbias": "centaz_bias"}
STRAPS = ("ap", "an", "op", "on", "gp", "gn")
BETWEEN = STRAPS + ("nbias", "vref", "inp", "inn", "vcm")
PORTS = ("vdd", "vss", "inp", "inn", "vcm", "phi1", "phi1e", "phi2", "clk", "chop", "out", "outb")
THRESHOLD = 0.05e-15
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)", text)
    if not match:
        raise ValueError(f"unparsed capacitance {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def caps(path, rename=lambda net: net):
    pairs = collections.Counter()
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0][0] in "Cc" and len(fields) >= 4:
                a, b = rename(fields[1]), rename(fields[2])
                if a != b:
                    pairs[tuple(sorted((a, b)))] += value(fields[3])
    return pairs


# Placement of each cell in the assembly: offset, and whether it is mirrored about the x axis. A
# net that no label names is called after a point on it, net_X_Y in um with n for minus and _ for
# the point, so the cell's name is moved to where the assembly has that point.
PLACES = channel.placements()


def coordinate(text):
    return ("n" if text < 0 else "") + f"{abs(text):.3f}".rstrip("0").rstrip(".").replace(".", "_")


def readings(tokens):
    """Every way of reading the tokens after net_ as two coordinates."""
    def number(parts):
        sign = -1.0 if parts[0].startswith("n") else 1.0
        whole = parts[0].lstrip("n")
        return sign * float(whole + ("." + parts[1] if len(parts) > 1 else ""))
    for split in range(1, len(tokens)):
        x, y = tokens[:split], tokens[split:]
        if len(x) <= 2 and len(y) <= 2:
            yield number(x), number(y)


def moved(net, instance, known):
    if not net.startswith("net_"):
        return None
    dx, dy, mirror = PLACES[instance]
    for x, y in readings(net[4:].split("_")):
        name = f"net_{coordinate(x + dx)}_{coordinate((-y if mirror else y) + dy)}"
        if name in known:
            return name
    return None


def nets(path):
    found = set()
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0][0] in "Cc" and len(fields) >= 4:
                found.update(fields[1:3])
    return found


def port_map(channel_schematic):
    """Each instance's port names mapped to the channel's nets, from the channel's schematic."""
    maps = {}
    subckt_ports = {}
    here = os.path.dirname(channel_schematic)
    for cell in INSTANCES.values():
        with open(os.path.join(here, cell + ".spice")) as source:
            for line in source:
                fields = line.split()
                if fields[:2] == [".subckt", cell]:
                    subckt_ports[cell] = fields[2:]
    with open(channel_schematic) as source:
        for line in source:
            fields = line.split()
            if fields and fields[0] in INSTANCES:
                maps[fields[0]] = dict(zip(subckt_ports[INSTANCES[fields[0]]], fields[1:-1]))
    return maps


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: strap_caps.py CHANNEL.spice LEAF_DIR RUN")
    channel, leaves, run = argv[1:]
    maps = port_map(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice",
                                 "centaz_channel.spice"))
    known = nets(channel)

    def rename(net, ports, instance):
        if net in ports:
            return ports[net]
        return moved(net, instance, known) or f"{instance}_{net}"

    cells = collections.Counter()
    for instance, cell in INSTANCES.items():
        cells.update(caps(os.path.join(leaves, cell + ".spice"),
                          lambda net, p=maps[instance], i=instance: rename(net, p, i)))
    assembly = caps(channel)

    def node(net):
        return net if net in PORTS else f"xdut.{net}"

    print(f"* ---- begin: written by layout/strap_caps.py from {run} ----")
    count = 0
    for net in BETWEEN:
        added = assembly[tuple(sorted((net, "vss")))] - cells[tuple(sorted((net, "vss")))]
        if added > 0:
            count += 1
            print(f"cs{count:<3d} {node(net):<10s} vss  {{{added * 1e15:.3f}f * straps}}  $ {net} to vss")
    for pair in sorted(assembly):
        if "vss" in pair or not set(pair) & set(STRAPS):
            continue
        added = assembly[pair] - cells[pair]
        if added >= THRESHOLD:
            count += 1
            a, b = pair
            print(f"cs{count:<3d} {node(a):<10s} {node(b):<10s} {{{added * 1e15:.3f}f * straps}}  $ {a} to {b}")
    print("* ---- end ----")


if __name__ == "__main__":
    main(sys.argv)
