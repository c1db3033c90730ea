# ==================================================================================================
# gain.py  Layout of the gain stage centaz_gain
# ==================================================================================================

from devices import (SD_WIDTH, cap_mim_m3_1, gate_bar, label, mos, rect, snap, tap, via, wire)

# --------------------------------------------------------------------------------------------------
# Floorplan (um, mirror axis at x = 0)
# --------------------------------------------------------------------------------------------------

EDGE          = 14.0     # half width, set by the load rows and their dummies
RAIL          = 1.0
VSS_X         = 13.5     # met1 vss risers up both sides to the capacitor plate

TAIL_Y        = 1.6
TAIL_W        = 8.0      # the schematic's unit, one finger each
TAIL_L        = 1.0
TAIL_BUS_Y    = 8.8

OP_Y          = 10.7     # gate lines below the pair
ON_Y          = 11.4
INPUT_X       = 6.0
LINE_X        = 7.2      # both gate lines span the same width

PAIR_Y        = 12.4
PAIR_W        = 10.0     # four fingers a side, W >= 7 keeps the schematic's model bin
PAIR_L        = 2.0
PAIR_ORDER    = "ABBA"   # units of two fingers sharing a drain, A is xm1 (op, drain gn)
PAIR_TAIL_Y   = 13.4
PAIR_GP_Y     = 20.8
PAIR_GN_Y     = 21.5
PAIR_TAP_X    = 12.505

OUT_X         = 5.0      # gp/gn risers and met4 legs
LEG           = 1.0

CAP_Y         = 23.3
CAP_SIDE      = 9.5
CAP_GAP       = 0.42     # capm to axis, half the 0.84 um capm spacing

LOAD_W        = 13.0     # two fingers a side, W >= 7 keeps the schematic's model bin
LOAD_L        = 6.16
LOWER_Y       = 33.8     # lower load row
ROW_GAP       = 1.1      # n-tap between the rows
LOWER_GP_Y    = 34.8
LOWER_GN_Y    = 35.5
UPPER_TRACK   = 6.5      # above the upper row's bottom edge

DUMMY_GAP     = 0.27
STRIP         = 0.26     # met1 on a strip


def width_of(fingers, length):
    return fingers * length + (fingers + 1) * SD_WIDTH


def centred(cell, kind, xc, y, w, l, fingers, **options):
    return mos(cell, kind, snap(xc - width_of(fingers, l) / 2), y, w, l, fingers, well=False, **options)


def strip_to(cell, device, index, y):
    x = device.strips[index]
    low, high = device.strip_metal
    rect(cell, "met1", x - STRIP / 2, min(low, y), x + STRIP / 2, max(high, y))


def hline(cell, metal, x1, x2, y, width):
    wire(cell, metal, min(x1, x2), y, max(x1, x2), y, width)


def dummies(cell, kind, row_edge, y, w, l, side, reach=None):
    """One dummy at each end of a row, every terminal joined by a met1 comb, run on to reach if given."""
    placed = []
    for sign in (-1, 1):
        inner = row_edge + DUMMY_GAP
        x0 = inner if sign > 0 else -inner - width_of(1, l)
        dummy = mos(cell, kind, snap(x0), y, w, l, 1, pads={0: side}, well=False)
        pad_y = dummy.pads[0][1]
        for k in (0, 1):
            strip_to(cell, dummy, k, pad_y)
        near = min(dummy.strips) if sign > 0 else max(dummy.strips)
        far = sign * reach if reach is not None else (max(dummy.strips) if sign > 0 else min(dummy.strips))
        hline(cell, "met1", near, far, pad_y, 0.29)
        placed.append(dummy)
    return placed


# --------------------------------------------------------------------------------------------------
# Tail
# --------------------------------------------------------------------------------------------------

def draw_tail(cell):
    tail = centred(cell, "nfet_01v8", 0.0, TAIL_Y, TAIL_W, TAIL_L, 8, bar="top")
    for i, x in enumerate(tail.strips):
        if i % 2 == 0:
            rect(cell, "met1", x - STRIP / 2, RAIL / 2, x + STRIP / 2, tail.strip_metal[1])
        else:
            via(cell, x, TAIL_BUS_Y, "met1", "met2")
    hline(cell, "met2", tail.strips[1], tail.strips[-2], TAIL_BUS_Y, 0.3)

    # tail up to the pair on met3, across both gate lines on the axis
    via(cell, 0.0, TAIL_BUS_Y, "met2", "met3", vertical=True)
    wire(cell, "met3", 0.0, TAIL_BUS_Y, 0.0, PAIR_TAIL_Y, 0.4)

    # nbias to the right edge
    bar = tail.bars["top"]
    nbias_y = snap((bar[1] + bar[3]) / 2)
    x = bar[2] - 0.3
    via(cell, x, nbias_y, "met1", "met2")
    rect(cell, "met2", x - 0.15, nbias_y - 0.15, EDGE, nbias_y + 0.15)
    label(cell, "met2", "nbias", EDGE - 0.1, nbias_y)
    return nbias_y


# --------------------------------------------------------------------------------------------------
# Input pair
# --------------------------------------------------------------------------------------------------

def draw_pair(cell):
    fingers = [unit for unit in PAIR_ORDER for _ in range(2)]
    pair = centred(cell, "nfet_01v8", 0.0, PAIR_Y, PAIR_W, PAIR_L, len(fingers))

    # sources on even strips, drains between each unit's two fingers
    for i, x in enumerate(pair.strips):
        if i % 2 == 0:
            via(cell, x, PAIR_TAIL_Y, "met1", "met2")
        else:
            unit = fingers[i - 1]
            via(cell, x, PAIR_GN_Y if unit == "A" else PAIR_GP_Y, "met1", "met2")
    hline(cell, "met2", pair.strips[0], pair.strips[-1], PAIR_TAIL_Y, 0.3)
    via(cell, 0.0, PAIR_TAIL_Y, "met2", "met3", vertical=True)
    drain_x = pair.strips[1]
    for y in (PAIR_GP_Y, PAIR_GN_Y):
        hline(cell, "met2", drain_x, -drain_x, y, 0.3)

    # gate bars below the row, one a run of like fingers
    runs = []
    for finger, unit in enumerate(fingers):
        if runs and runs[-1][0] == unit:
            runs[-1][1].append(finger)
        else:
            runs.append((unit, [finger]))
    for unit, members in runs:
        bar = gate_bar(cell, pair, members, "bottom")
        bar_y = (bar[1] + bar[3]) / 2
        # one stub below each unit's shared drain, every stub across both lines
        for finger in members[::2]:
            x = snap((pair.gates[finger] + pair.gates[finger + 1]) / 2)
            wire(cell, "met1", x, OP_Y, x, bar_y, STRIP)
            via(cell, x, OP_Y if unit == "A" else ON_Y, "met1", "met2")

    # gate lines and the inputs from the bottom edge, each riser across both lines
    for y in (OP_Y, ON_Y):
        hline(cell, "met2", -LINE_X, LINE_X, y, 0.3)
    for sign, name, y in ((-1, "op", OP_Y), (1, "on", ON_Y)):
        x = sign * INPUT_X
        rect(cell, "met3", x - 0.2, 0.0, x + 0.2, ON_Y + 0.3)
        via(cell, x, y, "met2", "met3", vertical=True)
        label(cell, "met3", name, x, 0.1)

    # end dummies on vss, one implant over the row and both dummies
    dummies(cell, "nfet_01v8", pair.box[2], PAIR_Y, PAIR_W, PAIR_L, "top", VSS_X)
    reach = pair.box[2] + DUMMY_GAP + width_of(1, PAIR_L) + 0.125
    rect(cell, "nsdm", -reach, PAIR_Y - 0.125, reach, PAIR_Y + PAIR_W + 0.125)
    for sign in (-1, 1):
        x1, x2 = sign * PAIR_TAP_X, sign * (PAIR_TAP_X + 0.41)
        box = tap(cell, "p", min(x1, x2), PAIR_Y, max(x1, x2), PAIR_Y + PAIR_W)
        rect(cell, "met1", min(box[0], sign * VSS_X), box[1], max(box[2], sign * VSS_X), box[3])

    # drains up to the capacitors' met4 legs, both legs from the lower track
    via(cell, -OUT_X, PAIR_GP_Y, "met2", "met4")
    via(cell, OUT_X, PAIR_GN_Y, "met2", "met4")
    for sign in (-1, 1):
        rect(cell, "met4", sign * OUT_X - LEG / 2, PAIR_GP_Y - 0.4, sign * OUT_X + LEG / 2, CAP_Y + 1.0)


# --------------------------------------------------------------------------------------------------
# Band-limiting capacitors
# --------------------------------------------------------------------------------------------------

def draw_caps(cell):
    for sign in (-1, 1):
        x = -CAP_GAP - CAP_SIDE if sign < 0 else CAP_GAP
        cap_mim_m3_1(cell, x, CAP_Y, CAP_SIDE, CAP_SIDE)

    # One vss bottom plate under both capacitors, because separate plates need 1.2 um between them.
    plate_top = CAP_Y + CAP_SIDE + 0.14
    rect(cell, "met3", -EDGE + 0.2, CAP_Y - 0.14, EDGE - 0.2, plate_top)
    for sign in (-1, 1):
        rect(cell, "met1", sign * VSS_X - 0.3, RAIL / 2, sign * VSS_X + 0.3, CAP_Y + 5.0)
        via(cell, sign * VSS_X, CAP_Y + 4.5, "met1", "met3", nx=2, ny=2)


# --------------------------------------------------------------------------------------------------
# Diode loads
# --------------------------------------------------------------------------------------------------

def draw_loads(cell, top):
    upper_y = snap(LOWER_Y + LOAD_W + ROW_GAP)
    width = width_of(2, LOAD_L)

    # Cross-quad, with gp on the left in the upper row and gn on the left in the lower row. Each
    # finger's outer strip is its drain and the shared middle strip is vdd.
    rows = {}
    for name, y, side in (("lower", LOWER_Y, "bottom"), ("upper", upper_y, "top")):
        row = centred(cell, "pfet_01v8_lvt", 0.0, y, LOAD_W, LOAD_L, 2, pads={0: side, 1: side})
        rows[name] = row
        for finger, strip in ((0, 0), (1, 2)):
            pad_x, pad_y = row.pads[finger]
            strip_to(cell, row, strip, pad_y)
            hline(cell, "met1", row.strips[strip], pad_x, pad_y, 0.29)
        dummies(cell, "pfet_01v8_lvt", width / 2, y, LOAD_W, LOAD_L, side)
        reach = width / 2 + DUMMY_GAP + width_of(1, LOAD_L) + 0.125
        rect(cell, "psdm", -reach, y - 0.125, reach, y + LOAD_W + 0.125)
        rect(cell, "lvtn", -reach - 0.055, y - 0.18, reach + 0.055, y + LOAD_W + 0.18)

    lower, upper = rows["lower"], rows["upper"]
    left, right = lower.strips[0], lower.strips[2]

    # vdd columns up to the rail, joined by the tap between the rows
    dummy_x = [snap(width / 2 + DUMMY_GAP + SD_WIDTH / 2), snap(width / 2 + DUMMY_GAP + width_of(1, LOAD_L) - SD_WIDTH / 2)]
    for x in [0.0] + dummy_x + [-x for x in dummy_x]:
        rect(cell, "met1", x - STRIP / 2, lower.pads[0][1], x + STRIP / 2, top - RAIL / 2)
    tap_y = snap(LOWER_Y + LOAD_W + (ROW_GAP - 0.41) / 2)
    tap(cell, "n", -dummy_x[1], tap_y, dummy_x[1], tap_y + 0.41, well=False)
    rect(cell, "nwell", -EDGE + 0.2, LOWER_Y - 0.7, EDGE - 0.2, top)

    # lower row: each drain crosses to the far riser
    via(cell, right, LOWER_GP_Y, "met1", "met2")
    hline(cell, "met2", right, -OUT_X, LOWER_GP_Y, 0.3)
    via(cell, left, LOWER_GN_Y, "met1", "met2")
    hline(cell, "met2", left, OUT_X, LOWER_GN_Y, 0.3)

    # upper row: each drain to its own riser
    track_y = snap(upper_y + UPPER_TRACK)
    for sign, x in ((-1, left), (1, right)):
        via(cell, x, track_y, "met1", "met2")
        hline(cell, "met2", x, sign * OUT_X, track_y, 0.3)
        via(cell, sign * OUT_X, track_y, "met2", "met3", vertical=True)

    # risers from the top edge down to the met4 legs above the capacitors
    via(cell, -OUT_X, LOWER_GP_Y, "met2", "met4")
    via(cell, OUT_X, LOWER_GN_Y, "met2", "met3", vertical=True)
    via(cell, OUT_X, LOWER_GP_Y, "met3", "met4")
    for sign, name in ((-1, "gp"), (1, "gn")):
        x = sign * OUT_X
        rect(cell, "met3", x - 0.2, LOWER_GP_Y - 0.2, x + 0.2, top)
        rect(cell, "met4", x - LEG / 2, CAP_Y + CAP_SIDE - 1.0, x + LEG / 2, LOWER_GP_Y + 0.4)
        label(cell, "met3", name, x, top - 0.1)
    return upper


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(cell):
    upper_top = LOWER_Y + 2 * LOAD_W + ROW_GAP
    top = snap(upper_top + 0.365 + 0.145 + 0.19 + RAIL)

    tap(cell, "p", -EDGE + 0.5, 0.3, EDGE - 0.5, 0.71)
    rect(cell, "met1", -EDGE, 0.0, EDGE, RAIL)
    tap(cell, "n", -EDGE + 0.5, top - 0.71, EDGE - 0.5, top - 0.3, well=False)
    rect(cell, "met1", -EDGE, top - RAIL, EDGE, top)
    label(cell, "met1", "vss", -EDGE + 0.1, RAIL / 2)
    label(cell, "met1", "vdd", -EDGE + 0.1, top - RAIL / 2)

    nbias_y = draw_tail(cell)
    draw_pair(cell)
    draw_caps(cell)
    draw_loads(cell, top)

    pins = {"op": ("met3", -INPUT_X, 0.2), "on": ("met3", INPUT_X, 0.2),
            "gp": ("met3", -OUT_X, top - 0.2), "gn": ("met3", OUT_X, top - 0.2),
            "nbias": ("met2", EDGE - 0.2, nbias_y)}
    return {"edge": (-EDGE, EDGE), "rails": {"vss": (0.0, RAIL), "vdd": (top - RAIL, top)}, "pins": pins}
