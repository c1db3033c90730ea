# ==================================================================================================
# preamp.py  Layout of the auto-zeroed preamplifier centaz_preamp
# ==================================================================================================

from devices import (RES_WIDTH, cap_mim_m3_1, label, mos, rect, res_high_po, res_implants, tap,
                     tie_gate, via, wire)

# --------------------------------------------------------------------------------------------------
# Floorplan (um, mirror axis at x = 0)
# --------------------------------------------------------------------------------------------------

# The tail, pair and loads stand in a column on the axis between the two storage capacitors, and
# the storage switches sit in a band above all three.

EDGE          = 31.5     # half width of the cell
RAIL          = 1.0
PIN_X         = 3.0      # ap/an enter at the bottom edge
CLIMB_X       = 6.6      # ap/an risers beside the pair, on met4
STRAP_X       = 5.95     # vss risers beside the pair
NBIAS_X       = 7.3
NBIAS_Y       = 1.6

TAIL_Y        = 2.4
TAIL_W        = 8.0      # one finger a device, in the schematic's model bin
TAIL_L        = 1.0
TAIL_BUS_Y    = 3.4

PAIR_Y        = 12.0
PAIR_W        = 12.0     # one finger a device, in the schematic's model bin
PAIR_L        = 0.5
PAIR_ORDER    = "ABBAABBA"
PAIR_TAIL_Y   = 13.0
PAIR_DP_Y     = 17.5
PAIR_DN_Y     = 18.5
BUS_X         = 4.6      # dp/dn buses end here and rise to met3

RES_Y         = 25.8
RES_SEGMENT   = 16.0     # two segments a load; every segment adds a head resistance
RES_PITCH     = 2.2
RES_ORDER     = "ABBA"

CAP_X         = 9.0      # capm to axis
CAP_W         = 22.0     # 961 um2 a side, as tall as the column
CAP_L         = 43.7
CAP_Y         = 2.6
TAB_X         = 8.2      # bottom plate reaches toward the column

SW_TAP_Y      = 47.6
PHI_Y         = SW_TAP_Y + 1.2
NMOS_Y        = SW_TAP_Y + 1.565
NMOS_W        = 4.0      # two fingers of the schematic's w = 8
NVREF_Y       = NMOS_Y + 0.8
NOP_Y         = NMOS_Y + 3.2
PMOS_Y        = NMOS_Y + NMOS_W + 1.635
PMOS_W        = 6.0      # four fingers of the schematic's w = 24
PVREF_Y       = PMOS_Y + 1.0
POP_Y         = PMOS_Y + 5.0
NTAP_Y        = PMOS_Y + PMOS_W + 0.9
SWITCH_X      = 12.0
OP_X          = 9.6      # op/on via stack and met4 riser
INV_JOG_X     = 1.2
VDD_X         = 4.6      # vdd risers to the load heads

TOP           = NTAP_Y + 2.2


def width_of(fingers, length):
    return fingers * length + (fingers + 1) * 0.29


def centred(cell, kind, xc, y, w, l, fingers, **options):
    return mos(cell, kind, xc - width_of(fingers, l) / 2, y, w, l, fingers, **options)


# --------------------------------------------------------------------------------------------------
# Tail
# --------------------------------------------------------------------------------------------------

def draw_tail(cell):
    tail = centred(cell, "nfet_01v8", 0.0, TAIL_Y, TAIL_W, TAIL_L, 10, bar="top")
    for i, x in enumerate(tail.strips):
        if i % 2 == 0:
            rect(cell, "met1", x - 0.13, RAIL / 2, x + 0.13, tail.strip_metal[1])
        else:
            via(cell, x, TAIL_BUS_Y, "met1", "met2")
    wire(cell, "met2", tail.strips[1], TAIL_BUS_Y, tail.strips[-2], TAIL_BUS_Y, 0.3)

    # nbias from the right edge, below the capacitor, up beside the tail to its bar
    bar = tail.bars["top"]
    bar_y = (bar[1] + bar[3]) / 2
    wire(cell, "met2", NBIAS_X, NBIAS_Y, EDGE - 0.15, NBIAS_Y, 0.3)
    wire(cell, "met2", NBIAS_X, NBIAS_Y, NBIAS_X, bar_y, 0.3)
    via(cell, NBIAS_X, bar_y, "met1", "met2")
    wire(cell, "met1", bar[2], bar_y, NBIAS_X, bar_y, 0.29)
    label(cell, "met2", "nbias", EDGE - 0.1, NBIAS_Y)
    return tail


# --------------------------------------------------------------------------------------------------
# Input pair
# --------------------------------------------------------------------------------------------------

def draw_pair(cell):
    fingers = len(PAIR_ORDER)
    pads = {finger: "top" if side == "A" else "bottom" for finger, side in enumerate(PAIR_ORDER)}
    pair = centred(cell, "nfet_01v8_lvt", 0.0, PAIR_Y, PAIR_W, PAIR_L, fingers, pads=pads)

    # source and drain buses; neighbours share a strip, so drains alternate dp, dn, dp
    for i, x in enumerate(pair.strips):
        if i % 2:
            via(cell, x, PAIR_TAIL_Y, "met1", "met2")
            wire(cell, "met2", x, TAIL_BUS_Y, x, PAIR_TAIL_Y, 0.3)
        else:
            via(cell, x, PAIR_DP_Y if i % 4 == 0 else PAIR_DN_Y, "met1", "met2")
    wire(cell, "met2", pair.strips[1], PAIR_TAIL_Y, pair.strips[-2], PAIR_TAIL_Y, 0.3)

    # both drain buses span the whole pair, so dp and dn load the same; each rises to met3 at
    # its own end and runs to its capacitor's bottom plate
    wire(cell, "met2", -BUS_X, PAIR_DP_Y, BUS_X - 1.0, PAIR_DP_Y, 0.3)
    wire(cell, "met2", -BUS_X + 1.0, PAIR_DN_Y, BUS_X, PAIR_DN_Y, 0.3)
    for sign, y in ((-1, PAIR_DP_Y), (1, PAIR_DN_Y)):
        via(cell, sign * BUS_X, y, "met2", "met3")
        wire(cell, "met3", sign * BUS_X, y, sign * (TAB_X + 0.2), y, 0.4)

    # gate lines, and ap/an from the bottom edge: each climbs on met4 beside the pair to the
    # height of the top line, so both see the same neighbours; ap drops to the bottom line
    lines = {}
    for name, side in (("an", "top"), ("ap", "bottom")):
        y = pair.contact_y(side)
        sign = 1 if name == "an" else -1
        xs = [pair.pads[f][0] for f in pads if pads[f] == side]
        wire(cell, "met1", sign * CLIMB_X, y, max(xs) if sign < 0 else min(xs), y, 0.29)
        lines[name] = y
    turn_y = PAIR_Y - 1.2
    top_y = lines["an"]
    for name, sign in (("ap", -1), ("an", 1)):
        wire(cell, "met3", sign * PIN_X, 0.0 + 0.15, sign * PIN_X, turn_y, 0.4)
        via(cell, sign * PIN_X, turn_y, "met3", "met4")
        wire(cell, "met4", sign * PIN_X, turn_y, sign * CLIMB_X, turn_y, 0.4)
        wire(cell, "met4", sign * CLIMB_X, turn_y, sign * CLIMB_X, top_y, 0.4)
        via(cell, sign * CLIMB_X, lines[name], "met1", "met4")
        label(cell, "met3", name, sign * PIN_X, 0.1)

    # end dummies and substrate taps; one nsdm over the row and both dummies, because the
    # 0.27 um diffusion gap leaves a sliver of implant space below the 0.38 um rule
    reach = pair.box[2] + 0.27 + width_of(1, PAIR_L) + 0.125
    rect(cell, "nsdm", -reach, PAIR_Y - 0.125, reach, PAIR_Y + PAIR_W + 0.125)
    for sign in (-1, 1):
        edge = pair.box[0] if sign < 0 else pair.box[2]
        inner = edge + sign * 0.27
        outer = inner + sign * width_of(1, PAIR_L)
        dummy = mos(cell, "nfet_01v8_lvt", min(inner, outer), PAIR_Y, PAIR_W, PAIR_L, 1)
        tie_gate(cell, dummy, 0, 0 if sign < 0 else 1)
        near, far = outer + sign * 0.5, outer + sign * 1.1
        tap(cell, "p", min(near, far), PAIR_Y + 0.6, max(near, far), PAIR_Y + PAIR_W - 0.6)
        inner_strip = dummy.strips[1] if sign < 0 else dummy.strips[0]
        y = PAIR_Y + PAIR_W / 2
        wire(cell, "met1", inner_strip, y, sign * STRAP_X, y, 0.4)
        via(cell, sign * STRAP_X, y, "met1", "met2")
    return pair


def draw_vss_risers(cell):
    """vss from the bottom rail up the column to the pair and the switch band's tap row."""
    for sign in (-1, 1):
        x = sign * STRAP_X
        via(cell, x, RAIL / 2, "met1", "met2", nx=2)
        via(cell, x, SW_TAP_Y + 0.205, "met1", "met2", nx=2)
        wire(cell, "met2", x, RAIL / 2, x, SW_TAP_Y + 0.205, 0.6)


# --------------------------------------------------------------------------------------------------
# Load resistors
# --------------------------------------------------------------------------------------------------

def strip_x(index):
    return (index - (len(RES_ORDER) + 1) / 2) * RES_PITCH


def draw_loads(cell):
    count = len(RES_ORDER) + 2
    units = []
    for index in range(count):
        units.append(res_high_po(cell, strip_x(index) - RES_WIDTH / 2, RES_Y, RES_SEGMENT))
    res_implants(cell, (units[0].box[0], RES_Y, units[-1].box[2], units[0].box[3]))

    def centre(index, side):
        head = units[index].heads[side]
        return (head[0] + head[2]) / 2, (head[1] + head[3]) / 2

    # series links at the bottom; array index = pattern position + 1
    (xa, y), (xb, _) = centre(1, "bottom"), centre(4, "bottom")
    via(cell, xa, y, "met1", "met2")
    via(cell, xb, y, "met1", "met2")
    wire(cell, "met2", xa, y, xb, y, 0.3)
    (xa, y), (xb, _) = centre(2, "bottom"), centre(3, "bottom")
    wire(cell, "met1", xa, y, xb, y, 0.5)

    # vdd at positions 1 and 3 through a met1 bar over the heads and risers either side
    _, top_y = centre(2, "top")
    bar_y = units[0].box[3] + 0.6
    for index in (2, 4):
        x, y = centre(index, "top")
        rect(cell, "met1", x - 0.3, y, x + 0.3, bar_y)
    wire(cell, "met1", -VDD_X, bar_y, VDD_X, bar_y, 0.5)
    for sign in (-1, 1):
        via(cell, sign * VDD_X, bar_y, "met1", "met2")
        wire(cell, "met2", sign * VDD_X, bar_y, sign * VDD_X, TOP - RAIL / 2, 0.4)
        via(cell, sign * VDD_X, TOP - RAIL / 2, "met1", "met2")

    # dp and dn leave at positions 0 and 2 on met3, straight to their capacitors
    for index, sign in ((1, -1), (3, 1)):
        x, y = centre(index, "top")
        via(cell, x, y - 0.5, "met1", "met3")
        wire(cell, "met3", x, y - 0.5, sign * (TAB_X + 0.2), y - 0.5, 0.4)

    # end dummies, both heads on vss through the risers
    for index in (0, count - 1):
        bottom, top = units[index].heads["bottom"], units[index].heads["top"]
        rect(cell, "met1", bottom[0], bottom[1], bottom[2], top[3])
        x, y = centre(index, "bottom")
        sign = -1 if index == 0 else 1
        wire(cell, "met1", x, y, sign * STRAP_X, y, 0.5)
        via(cell, sign * STRAP_X, y, "met1", "met2")
    return units


# --------------------------------------------------------------------------------------------------
# Storage capacitors
# --------------------------------------------------------------------------------------------------

def draw_caps(cell):
    caps = {}
    for sign, name in ((-1, "p"), (1, "n")):
        x = -CAP_X - CAP_W if sign < 0 else CAP_X
        cap = cap_mim_m3_1(cell, x, CAP_Y, CAP_W, CAP_L, via2_rows=False)
        caps[name] = cap

        # bottom plate widened toward the column, where dp/dn arrive on met3
        inner = cap.bottom[2] if sign < 0 else cap.bottom[0]
        rect(cell, "met3", min(inner, sign * TAB_X), cap.bottom[1], max(inner, sign * TAB_X), cap.bottom[3])
        label(cell, "met3", "dp" if sign < 0 else "dn", sign * (TAB_X + 0.3), CAP_Y + 1.0)

        # top plate riser to the switches and the top edge
        rect(cell, "met4", sign * OP_X - 0.5, CAP_Y + CAP_L - 0.5, sign * OP_X + 0.5, TOP)
        label(cell, "met4", "op" if sign < 0 else "on", sign * OP_X, TOP - 0.1)
    return caps


# --------------------------------------------------------------------------------------------------
# Storage switches and phi1e inverter
# --------------------------------------------------------------------------------------------------

def draw_switches(cell):
    tap(cell, "p", -EDGE + 1.0, SW_TAP_Y, EDGE - 1.0, SW_TAP_Y + 0.41)
    vss_y = SW_TAP_Y + 0.205

    # phi1e line, broken on the axis for the inverter's sources
    for sign in (-1, 1):
        wire(cell, "met1", sign * EDGE - sign * 0.145, PHI_Y, sign * INV_JOG_X, PHI_Y, 0.29)
    label(cell, "met1", "phi1e", -EDGE + 0.1, PHI_Y)

    # vref on met3, two lines joined at both ends
    for y in (NVREF_Y, PVREF_Y):
        wire(cell, "met3", -EDGE + 0.2, y, EDGE - 0.2, y, 0.4)
    for sign in (-1, 1):
        wire(cell, "met3", sign * (EDGE - 0.2), NVREF_Y, sign * (EDGE - 0.2), PVREF_Y, 0.4)
    label(cell, "met3", "vref", EDGE - 0.1, NVREF_Y)

    # n-well over the PMOS row and its tap
    rect(cell, "nwell", -EDGE + 0.5, PMOS_Y - 0.4, EDGE - 0.5, NTAP_Y + 0.41 + 0.3)
    tap(cell, "n", -EDGE + 1.0, NTAP_Y, EDGE - 1.0, NTAP_Y + 0.41, well=False)
    vdd_y = NTAP_Y + 0.205
    for sign in (-1, 1):
        wire(cell, "met1", sign * (EDGE - 1.5), vdd_y, sign * (EDGE - 1.5), TOP - RAIL / 2, 0.5)

    # switches, mirrored
    for sign in (-1, 1):
        xc = sign * SWITCH_X
        nmos = centred(cell, "nfet_01v8_lvt", xc, NMOS_Y, NMOS_W, 0.15, 2, bar="bottom")
        pmos = centred(cell, "pfet_01v8_lvt", xc, PMOS_Y, PMOS_W, 0.35, 4, bar="top", well=False)
        for i, x in enumerate(nmos.strips):
            if i % 2 == 0:
                via(cell, x, NVREF_Y, "met1", "met3")
            else:
                via(cell, x, NOP_Y, "met1", "met2")
        for i, x in enumerate(pmos.strips):
            if i % 2 == 0:
                via(cell, x, PVREF_Y, "met1", "met3")
            else:
                via(cell, x, POP_Y, "met1", "met2")
        far = sign * OP_X
        wire(cell, "met2", nmos.strips[1], NOP_Y, far, NOP_Y, 0.3)
        wire(cell, "met2", pmos.strips[1] if sign < 0 else pmos.strips[3], POP_Y, far, POP_Y, 0.3)
        wire(cell, "met2", far, NOP_Y, far, POP_Y, 0.3)
        via(cell, far, (NOP_Y + PMOS_Y) / 2, "met2", "met4")

        # phi1eb line to the switch bars
        bar = pmos.bars["top"]
        bar_y = (bar[1] + bar[3]) / 2
        wire(cell, "met1", xc, bar_y, sign * INV_JOG_X, bar_y, 0.29)
        via(cell, sign * INV_JOG_X, bar_y, "met1", "met2")

    # inverter on the axis
    inv_n = centred(cell, "nfet_01v8", 0.0, NMOS_Y, 0.5, 0.15, 2, bar="top")
    inv_p = centred(cell, "pfet_01v8", 0.0, PMOS_Y, 1.5, 0.15, 2, bar="bottom", well=False)
    top_bar, bottom_bar = inv_n.bars["top"], inv_p.bars["bottom"]
    n_bar_y = (top_bar[1] + top_bar[3]) / 2
    p_bar_y = (bottom_bar[1] + bottom_bar[3]) / 2
    wire(cell, "met1", -INV_JOG_X, n_bar_y, INV_JOG_X, n_bar_y, 0.29)
    wire(cell, "met1", -INV_JOG_X, p_bar_y, INV_JOG_X, p_bar_y, 0.29)
    for sign in (-1, 1):
        wire(cell, "met1", sign * INV_JOG_X, PHI_Y, sign * INV_JOG_X, p_bar_y, 0.29)

    for x in (inv_n.strips[0], inv_n.strips[2]):
        rect(cell, "met1", x - 0.13, vss_y, x + 0.13, inv_n.strip_metal[1])
    for x in (inv_p.strips[0], inv_p.strips[2]):
        rect(cell, "met1", x - 0.13, inv_p.strip_metal[0], x + 0.13, vdd_y)

    # phi1eb: drains joined on met2 along the axis, bridged over the vdd drops
    bar_y = PMOS_Y + PMOS_W + 0.365
    via(cell, 0.0, (inv_n.strip_metal[0] + inv_n.strip_metal[1]) / 2, "met1", "met2", vertical=True)
    via(cell, 0.0, inv_p.y + 0.5, "met1", "met2", vertical=True)
    wire(cell, "met2", 0.0, inv_n.y + 0.25, 0.0, bar_y, 0.3)
    wire(cell, "met2", -INV_JOG_X, bar_y, INV_JOG_X, bar_y, 0.3)


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(cell):
    tap(cell, "p", -EDGE + 0.5, 0.3, EDGE - 0.5, 0.71)
    rect(cell, "met1", -EDGE, 0.0, EDGE, RAIL)
    rect(cell, "met1", -EDGE, TOP - RAIL, EDGE, TOP)
    label(cell, "met1", "vss", -EDGE + 0.1, RAIL / 2)
    label(cell, "met1", "vdd", -EDGE + 0.1, TOP - RAIL / 2)

    draw_tail(cell)
    draw_pair(cell)
    draw_vss_risers(cell)
    draw_loads(cell)
    draw_caps(cell)
    draw_switches(cell)

    pins = {"ap": ("met3", -PIN_X, 0.2), "an": ("met3", PIN_X, 0.2),
            "op": ("met4", -OP_X, TOP - 0.5), "on": ("met4", OP_X, TOP - 0.5),
            "nbias": ("met2", EDGE - 0.2, NBIAS_Y), "vref": ("met3", EDGE - 0.2, NVREF_Y),
            "phi1e": ("met1", -EDGE + 0.2, PHI_Y)}
    return {"edge": (-EDGE, EDGE), "rails": {"vss": (0.0, RAIL), "vdd": (TOP - RAIL, TOP)}, "pins": pins}
