# ==================================================================================================
# gain.py  Layout of the gain stage centaz_gain
# ==================================================================================================

from devices import (SD_WIDTH, cap_mim_m3_1, gate_bar, label, mos, rect, snap, tap, via, wire)

# --------------------------------------------------------------------------------------------------
# Floorplan (um, mirror axis at x = 0)
# --------------------------------------------------------------------------------------------------

# The tail, pair and loads stand in a column on the axis between the two storage capacitors, and
# the storage switches sit in a band above all three.

EDGE          = 32.0     # half width of the cell
COLUMN        = 14.0     # half width of the column, set by the load rows and their dummies
RAIL          = 1.0
VSS_X         = 13.5     # met1 vss risers to the pair's taps and dummies
OUTER_VSS_X   = 31.4     # met1 vss risers outside the capacitors, up to the switch band

TAIL_Y        = 1.6
TAIL_W        = 8.0      # the schematic's unit, one finger each
TAIL_L        = 1.0
TAIL_BUS_Y    = 8.8
NBIAS_X       = 14.3     # nbias drops beside the column and leaves below the capacitor
NBIAS_Y       = 1.6

OP_Y          = 10.7     # gate lines below the pair
ON_Y          = 11.4
INPUT_X       = 6.0
LINE_X        = 7.2      # both gate lines span the same width

PAIR_Y        = 12.4
PAIR_W        = 10.0     # four fingers a side, W >= 7 keeps the schematic's model bin
PAIR_L        = 2.0
PAIR_ORDER    = "ABBA"   # units of two fingers sharing a drain, A is xm1 (op, drain gn0)
PAIR_TAIL_Y   = 13.4
PAIR_GP_Y     = 20.8
PAIR_GN_Y     = 21.5
PAIR_TAP_X    = 12.505

OUT_X         = 5.0      # gp0/gn0 met3 risers

LOAD_W        = 13.0     # two fingers a side, W >= 7 keeps the schematic's model bin
LOAD_L        = 6.16
LOWER_Y       = 23.8     # lower load row
ROW_GAP       = 1.1      # n-tap between the rows
LOWER_GP_Y    = LOWER_Y + 1.0
LOWER_GN_Y    = LOWER_Y + 1.7
UPPER_TRACK   = 6.5      # above the upper row's bottom edge
COLUMN_TOP    = snap(LOWER_Y + 2 * LOAD_W + ROW_GAP + 1.7)
STRAP_Y       = (31.0, LOWER_Y + LOAD_W + ROW_GAP + UPPER_TRACK)

CAP_X         = 15.5     # capm to axis
CAP_W         = 15.0     # 750 um2 a side
CAP_L         = 50.0
CAP_Y         = 3.0      # the bottom plate clears the nbias lane
TAB_X         = 14.8     # bottom plate reaches toward the column, where gp0/gn0 arrive on met3

SW_TAP_Y      = 53.4
PHI_Y         = SW_TAP_Y + 1.2
NMOS_Y        = SW_TAP_Y + 1.565
NMOS_W        = 4.0      # two fingers of the schematic's w = 8
NVREF_Y       = NMOS_Y + 0.8
NGP_Y         = NMOS_Y + 3.2
PMOS_Y        = NMOS_Y + NMOS_W + 1.635
PMOS_W        = 6.0      # four fingers of the schematic's w = 24
PVREF_Y       = PMOS_Y + 1.0
PGP_Y         = PMOS_Y + 5.0
NTAP_Y        = PMOS_Y + PMOS_W + 0.9
SWITCH_X      = 10.5
GP_X          = 8.1      # gp/gn met4 risers, switch drains and pins
GP_LEG_Y      = 52.0     # met4 from each top plate in to its riser
INV_JOG_X     = 1.2
VDD_X         = 4.6      # met2 from the loads' vdd line up to the top rail

TOP           = snap(NTAP_Y + 2.2)

DUMMY_GAP     = 0.27
STRIP         = 0.26     # met1 on a strip


def width_of(fingers, length):
    return fingers * length + (fingers + 1) * SD_WIDTH


def centred(cell, kind, xc, y, w, l, fingers, **options):
    options.setdefault("well", False)
    return mos(cell, kind, snap(xc - width_of(fingers, l) / 2), y, w, l, fingers, **options)


def strip_to(cell, device, index, y):
    x = device.strips[index]
    low, high = device.strip_metal
    rect(cell, "met1", x - STRIP / 2, min(low, y), x + STRIP / 2, max(high, y))


def hline(cell, metal, x1, x2, y, width):
    wire(cell, metal, min(x1, x2), y, max(x1, x2), y, width)


def vline(cell, metal, x, y1, y2, width):
    wire(cell, metal, x, min(y1, y2), x, max(y1, y2), width)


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

    # nbias beside the column and out below the capacitor to the right edge
    bar = tail.bars["top"]
    bar_y = snap((bar[1] + bar[3]) / 2)
    x = bar[2] - 0.3
    via(cell, x, bar_y, "met1", "met2")
    hline(cell, "met2", x, NBIAS_X, bar_y, 0.3)
    vline(cell, "met2", NBIAS_X, bar_y, NBIAS_Y, 0.3)
    hline(cell, "met2", NBIAS_X, EDGE - 0.15, NBIAS_Y, 0.3)
    label(cell, "met2", "nbias", EDGE - 0.1, NBIAS_Y)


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
    placed = dummies(cell, "nfet_01v8", pair.box[2], PAIR_Y, PAIR_W, PAIR_L, "top", VSS_X)
    reach = pair.box[2] + DUMMY_GAP + width_of(1, PAIR_L) + 0.125
    rect(cell, "nsdm", -reach, PAIR_Y - 0.125, reach, PAIR_Y + PAIR_W + 0.125)
    vss_top = placed[0].pads[0][1] + 0.2
    for sign in (-1, 1):
        x1, x2 = sign * PAIR_TAP_X, sign * (PAIR_TAP_X + 0.41)
        box = tap(cell, "p", min(x1, x2), PAIR_Y, max(x1, x2), PAIR_Y + PAIR_W)
        rect(cell, "met1", min(box[0], sign * VSS_X), box[1], max(box[2], sign * VSS_X), box[3])
        rect(cell, "met1", sign * VSS_X - 0.3, RAIL / 2, sign * VSS_X + 0.3, vss_top)

    # drains onto the gp0/gn0 risers
    via(cell, -OUT_X, PAIR_GP_Y, "met2", "met3")
    via(cell, OUT_X, PAIR_GN_Y, "met2", "met3")


# --------------------------------------------------------------------------------------------------
# Diode loads
# --------------------------------------------------------------------------------------------------

def draw_loads(cell):
    upper_y = snap(LOWER_Y + LOAD_W + ROW_GAP)
    width = width_of(2, LOAD_L)

    # Cross-quad, with gp0 on the left in the upper row and gn0 on the left in the lower row. Each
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

    lower = rows["lower"]
    left, right = lower.strips[0], lower.strips[2]

    # vdd columns up to the loads' own vdd line, joined by the tap between the rows
    dummy_x = [snap(width / 2 + DUMMY_GAP + SD_WIDTH / 2), snap(width / 2 + DUMMY_GAP + width_of(1, LOAD_L) - SD_WIDTH / 2)]
    for x in [0.0] + dummy_x + [-x for x in dummy_x]:
        rect(cell, "met1", x - STRIP / 2, lower.pads[0][1], x + STRIP / 2, COLUMN_TOP - RAIL / 2)
    tap_y = snap(LOWER_Y + LOAD_W + (ROW_GAP - 0.41) / 2)
    tap(cell, "n", -dummy_x[1], tap_y, dummy_x[1], tap_y + 0.41, well=False)
    tap(cell, "n", -COLUMN + 0.5, COLUMN_TOP - 0.71, COLUMN - 0.5, COLUMN_TOP - 0.3, well=False)
    rect(cell, "met1", -COLUMN, COLUMN_TOP - RAIL, COLUMN, COLUMN_TOP)
    rect(cell, "nwell", -COLUMN + 0.2, LOWER_Y - 0.7, COLUMN - 0.2, COLUMN_TOP)

    # lower row: each drain crosses to the far riser
    via(cell, right, LOWER_GP_Y, "met1", "met2")
    hline(cell, "met2", right, -OUT_X, LOWER_GP_Y, 0.3)
    via(cell, -OUT_X, LOWER_GP_Y, "met2", "met3")
    via(cell, left, LOWER_GN_Y, "met1", "met2")
    hline(cell, "met2", left, OUT_X, LOWER_GN_Y, 0.3)
    via(cell, OUT_X, LOWER_GN_Y, "met2", "met3")

    # upper row: each drain to its own riser
    track_y = snap(upper_y + UPPER_TRACK)
    for sign, x in ((-1, left), (1, right)):
        via(cell, x, track_y, "met1", "met2")
        hline(cell, "met2", x, sign * OUT_X, track_y, 0.3)
        via(cell, sign * OUT_X, track_y, "met2", "met3", vertical=True)

    # risers from the pair's drains to the upper track
    for sign, y in ((-1, PAIR_GP_Y), (1, PAIR_GN_Y)):
        vline(cell, "met3", sign * OUT_X, y, track_y, 0.4)


# --------------------------------------------------------------------------------------------------
# Storage capacitors
# --------------------------------------------------------------------------------------------------

def draw_caps(cell):
    for sign in (-1, 1):
        x = -CAP_X - CAP_W if sign < 0 else CAP_X
        cap = cap_mim_m3_1(cell, x, CAP_Y, CAP_W, CAP_L, via2_rows=False)

        # bottom plate widened toward the column, met3 straps in from the gp0/gn0 riser
        inner = cap.bottom[2] if sign < 0 else cap.bottom[0]
        rect(cell, "met3", min(inner, sign * TAB_X), cap.bottom[1], max(inner, sign * TAB_X), cap.bottom[3])
        for y in STRAP_Y:
            hline(cell, "met3", sign * OUT_X, sign * TAB_X, y, 0.8)

        # top plate in to its riser, which climbs through the switch band to the top edge
        plate = cap.top
        near = plate[2] if sign < 0 else plate[0]
        rect(cell, "met4", sign * (GP_X - 0.5), GP_LEG_Y, near + sign * 1.0, plate[3])
        rect(cell, "met4", sign * GP_X - 0.5, GP_LEG_Y, sign * GP_X + 0.5, TOP - 1.0)
        pin_y = snap(TOP - 1.3)
        via(cell, sign * GP_X, pin_y, "met3", "met4", vertical=True)
        rect(cell, "met3", sign * GP_X - 0.2, pin_y - 0.3, sign * GP_X + 0.2, TOP)
        label(cell, "met3", "gp" if sign < 0 else "gn", sign * GP_X, TOP - 0.1)


# --------------------------------------------------------------------------------------------------
# Storage switches and phi1 inverter
# --------------------------------------------------------------------------------------------------

def draw_switches(cell):
    tap_box = tap(cell, "p", -EDGE + 1.0, SW_TAP_Y, EDGE - 1.0, SW_TAP_Y + 0.41)
    vss_y = SW_TAP_Y + 0.205

    # vss up both outer sides to the band's tap
    for sign in (-1, 1):
        x = sign * OUTER_VSS_X
        rect(cell, "met1", x - 0.3, RAIL / 2, x + 0.3, tap_box[3])
        rect(cell, "met1", min(x, sign * (EDGE - 1.5)), tap_box[1], max(x, sign * (EDGE - 1.5)), tap_box[3])

    # phi1 line, broken on the axis for the inverter's sources
    for sign in (-1, 1):
        wire(cell, "met1", sign * EDGE - sign * 0.145, PHI_Y, sign * INV_JOG_X, PHI_Y, 0.29)
    label(cell, "met1", "phi1", EDGE - 0.1, PHI_Y)

    # vrefl on met3, two lines joined at both ends
    for y in (NVREF_Y, PVREF_Y):
        wire(cell, "met3", -EDGE + 0.2, y, EDGE - 0.2, y, 0.4)
    for sign in (-1, 1):
        wire(cell, "met3", sign * (EDGE - 0.2), NVREF_Y, sign * (EDGE - 0.2), PVREF_Y, 0.4)
    label(cell, "met3", "vrefl", EDGE - 0.1, NVREF_Y)

    # n-well over the PMOS row and its tap, and vdd from the tap and the loads to the top rail
    rect(cell, "nwell", -EDGE + 0.5, PMOS_Y - 0.4, EDGE - 0.5, NTAP_Y + 0.41 + 0.3)
    tap(cell, "n", -EDGE + 1.0, NTAP_Y, EDGE - 1.0, NTAP_Y + 0.41, well=False)
    vdd_y = NTAP_Y + 0.205
    for sign in (-1, 1):
        wire(cell, "met1", sign * (EDGE - 1.5), vdd_y, sign * (EDGE - 1.5), TOP - RAIL / 2, 0.5)
        via(cell, sign * VDD_X, COLUMN_TOP - RAIL / 2, "met1", "met2", vertical=True)
        via(cell, sign * VDD_X, TOP - RAIL / 2, "met1", "met2", vertical=True)
        wire(cell, "met2", sign * VDD_X, COLUMN_TOP - RAIL / 2, sign * VDD_X, TOP - RAIL / 2, 0.4)

    # switches, mirrored
    for sign in (-1, 1):
        xc = sign * SWITCH_X
        nmos = centred(cell, "nfet_01v8_lvt", xc, NMOS_Y, NMOS_W, 0.15, 2, bar="bottom")
        pmos = centred(cell, "pfet_01v8_lvt", xc, PMOS_Y, PMOS_W, 0.35, 4, bar="top")
        for i, x in enumerate(nmos.strips):
            if i % 2 == 0:
                via(cell, x, NVREF_Y, "met1", "met3")
            else:
                via(cell, x, NGP_Y, "met1", "met2")
        for i, x in enumerate(pmos.strips):
            if i % 2 == 0:
                via(cell, x, PVREF_Y, "met1", "met3")
            else:
                via(cell, x, PGP_Y, "met1", "met2")
        far = sign * GP_X
        wire(cell, "met2", nmos.strips[1], NGP_Y, far, NGP_Y, 0.3)
        wire(cell, "met2", pmos.strips[1] if sign < 0 else pmos.strips[3], PGP_Y, far, PGP_Y, 0.3)
        wire(cell, "met2", far, NGP_Y, far, PGP_Y, 0.3)
        via(cell, far, (NGP_Y + PMOS_Y) / 2, "met2", "met4")

        # phi1b line to the switch bars
        bar = pmos.bars["top"]
        bar_y = (bar[1] + bar[3]) / 2
        wire(cell, "met1", xc, bar_y, sign * INV_JOG_X, bar_y, 0.29)
        via(cell, sign * INV_JOG_X, bar_y, "met1", "met2")

    # inverter on the axis
    inv_n = centred(cell, "nfet_01v8", 0.0, NMOS_Y, 0.5, 0.15, 2, bar="top")
    inv_p = centred(cell, "pfet_01v8", 0.0, PMOS_Y, 1.5, 0.15, 2, bar="bottom")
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

    # phi1b: drains joined on met2 along the axis, bridged over the vdd drops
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
    draw_loads(cell)
    draw_caps(cell)
    draw_switches(cell)

    return {
        "edge": (-EDGE, EDGE),
        "rails": {"vss": (0.0, RAIL), "vdd": (snap(TOP - RAIL), TOP)},
        "pins": {
            "op": ("met3", -INPUT_X, 0.0),
            "on": ("met3", INPUT_X, 0.0),
            "nbias": ("met2", EDGE, NBIAS_Y),
            "vrefl": ("met3", EDGE, NVREF_Y),
            "phi1": ("met1", EDGE, PHI_Y),
            "gp": ("met3", -GP_X, TOP),
            "gn": ("met3", GP_X, TOP),
        },
    }
