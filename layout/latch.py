# ==================================================================================================
# latch.py  Layout of the StrongARM latch centaz_latch
# ==================================================================================================

from devices import (CONTACT, GATE_CONTACT, SD_WIDTH, gate_bar, label, mos, path, rect, snap, tap,
                     via, wire)

# --------------------------------------------------------------------------------------------------
# Floorplan (um). The axis x = 0 carries the clock; the gp half lies left, the gn half right, and y
# falls from the gp/gn edge at the top to the edge where out, outb and clk leave.
# --------------------------------------------------------------------------------------------------

HALF_WIDTH     = 13.3     # rails
STRAP_X        = 12.9     # vss straps from the top rail to the bottom one
STRAP_WIDTH    = 0.6
SIDE_TAP_X     = 12.9     # substrate taps down both sides of the NMOS core
RAIL_HEIGHT    = 0.9

# input pair and its dummies
PAIR_W         = 4.0
PAIR_L         = 1.0
PAIR_FINGERS   = 16       # a row, 8 units of two fingers sharing a drain
ROW_TOP        = "ABBABAAB"
ROW_BOTTOM     = "BAABABBA"
DUMMY_GAP      = 0.27
ROW_TOP_Y      = -8.8
ROW_BOTTOM_Y   = -15.13

TAIL_Y         = -3.3     # four fingers of W = 2, L = 0.15
TAIL_W         = 2.0
CROSS_N_Y      = -21.75   # four fingers of W = 5.75, L = 0.7 a side
CROSS_N_W      = 5.75
CROSS_N_L      = 0.7
CROSS_P_Y      = -26.265  # two fingers of W = 2, L = 1 a side
CROSS_P_W      = 2.0
CROSS_P_L      = 1.0
RESET_Y        = -26.265  # mid and latch resets, one vdd strip between them
RESET_W        = 1.0
TWIST_A        = -22.75   # the cross-coupling's two lines
TWIST_B        = -23.25
NWELL_TOP      = -24.0
VDD_TOP        = -26.9    # top edge of the middle rail

# met3 columns, mirrored about the axis
TAIL_X         = 0.8
MID_X          = 1.56     # on the mid reset's strip
LATCH_X        = 2.44     # on the latch reset's strip
RESET_X        = 2.0
CROSS_X        = 4.6
INPUT_X        = 8.1      # gp / gn, in line with the gain stage's

# logic: P row under the middle rail, five met2 levels, N row over the bottom rail
LOGIC_P_Y      = -30.2
LEVEL_PITCH    = 0.6
CLOCK_PIN_X    = 0.735    # clk on met4, between the axis and the first stage's drains

TRACK          = 0.4      # met2 over the pair and the cross-coupled rows
LINE           = 0.3      # met2 in channels
VERTICAL       = 0.4      # met3

# logic columns from the axis outward: centre, N kind, N width, N length, P width, P length
LOGIC = (
    ("clock",  1.25, "nfet_01v8",     0.5,  0.15, 1.0,  0.15),
    ("nand_b", 3.0,  "nfet_01v8",     1.0,  0.15, 1.0,  0.15),
    ("nand_a", 4.05, "nfet_01v8",     1.0,  0.15, 1.0,  0.15),
    ("buf2",   5.3,  "nfet_01v8",     0.42, 0.15, 0.42, 0.15),
    ("buf1",   6.85, "nfet_01v8_lvt", 0.84, 0.5,  0.84, 1.0),
    ("drive",  8.4,  "nfet_01v8",     1.0,  0.15, 2.0,  0.15),
)


def pair_strip_x(k):
    return snap(-PAIR_FINGERS * PAIR_L / 2 - (PAIR_FINGERS + 1) * SD_WIDTH / 2 + SD_WIDTH / 2
                + k * (PAIR_L + SD_WIDTH))


# --------------------------------------------------------------------------------------------------
# Local primitives
# --------------------------------------------------------------------------------------------------

def centred(cell, kind, xc, y, w, l, fingers=1, **options):
    """MOS centred on xc; the well is drawn once a region, so none here."""
    width = fingers * l + (fingers + 1) * SD_WIDTH
    return mos(cell, kind, snap(xc - width / 2), y, w, l, fingers, well=False, **options)


def riser(cell, x, y, bottom="met2"):
    """Via stack up to met3, its pads stretched along y to keep each riser to its own width."""
    via(cell, x, y, bottom, "met3", vertical=True)


def strip_to(cell, device, index, y):
    """Stretch a strip's met1 to y, outside the diffusion."""
    x = device.strips[index]
    low, high = device.strip_metal
    rect(cell, "met1", x - 0.13, min(low, y), x + 0.13, max(high, y))


def hline(cell, metal, x1, x2, y, width):
    wire(cell, metal, min(x1, x2), y, max(x1, x2), y, width)


def vline(cell, metal, x, y1, y2, width):
    wire(cell, metal, x, min(y1, y2), x, max(y1, y2), width)


def rail(cell, polarity, y_top, x_half):
    """Horizontal supply rail, met1 over a tap row; returns its centre."""
    rect(cell, "met1", -HALF_WIDTH, y_top - RAIL_HEIGHT, HALF_WIDTH, y_top)
    centre = snap(y_top - RAIL_HEIGHT / 2)
    tap(cell, polarity, -x_half, centre - 0.205, x_half, centre + 0.205, well=False)
    return centre


# --------------------------------------------------------------------------------------------------
# Tail
# --------------------------------------------------------------------------------------------------

def draw_tail(cell):
    """Four fingers under the top rail; returns the y of the tail risers and of the clock bar."""
    tail = centred(cell, "nfet_01v8", 0.0, TAIL_Y, TAIL_W, 0.15, fingers=4, bar="bottom")
    for k in (0, 2, 4):
        strip_to(cell, tail, k, -RAIL_HEIGHT)
    middle = snap(TAIL_Y + TAIL_W / 2)
    for sign, k in ((-1, 1), (1, 3)):
        via(cell, tail.strips[k], middle, "met1", "met2")
        hline(cell, "met2", tail.strips[k], sign * TAIL_X, middle, TRACK)
        riser(cell, sign * TAIL_X, middle)
    bar = snap(tail.contact_y("bottom"))
    riser(cell, 0.0, bar, "met1")
    return middle, bar


# --------------------------------------------------------------------------------------------------
# Input pair
# --------------------------------------------------------------------------------------------------

def draw_pair(cell):
    """Two common-centroid rows with gp/gn lines between them; returns the rows' track levels."""
    bar_top = snap(ROW_TOP_Y - GATE_CONTACT - CONTACT / 2)
    gp_line = snap(bar_top - 0.5)
    gn_line = snap(gp_line - 0.6)
    bar_bottom = snap(gn_line - 0.5)

    width = PAIR_FINGERS * PAIR_L + (PAIR_FINGERS + 1) * SD_WIDTH
    tracks = {}
    for name, y, pattern, side in (("top", ROW_TOP_Y, ROW_TOP, "bottom"),
                                   ("bottom", ROW_BOTTOM_Y, ROW_BOTTOM, "top")):
        row = mos(cell, "nfet_01v8", snap(-width / 2), y, PAIR_W, PAIR_L, PAIR_FINGERS, well=False)
        levels = {"mid_n": snap(y + 3.3), "tail": snap(y + PAIR_W / 2), "mid_p": snap(y + 0.7)}
        tracks[name] = levels
        for level in levels.values():
            hline(cell, "met2", row.strips[0], row.strips[-1], level, TRACK)

        # strips onto their tracks
        for k, x in enumerate(row.strips):
            if k % 2 == 0:
                net = "tail"
            else:
                net = "mid_p" if pattern[(k - 1) // 2] == "A" else "mid_n"
            via(cell, x, levels[net], "met1", "met2")

        # one bar a run of like units, one stub a unit
        runs = []
        for unit, device in enumerate(pattern):
            if runs and runs[-1][0] == device:
                runs[-1][1].append(unit)
            else:
                runs.append((device, [unit]))
        for device, units in runs:
            fingers = [f for unit in units for f in (2 * unit, 2 * unit + 1)]
            gate_bar(cell, row, fingers, side)
        for unit, device in enumerate(pattern):
            left = unit < len(pattern) // 2
            if name == "top":
                finger = 2 * unit if left else 2 * unit + 1
            else:
                finger = 2 * unit + 1 if left else 2 * unit
            x = row.gates[finger]
            start = bar_top if name == "top" else bar_bottom
            end = gp_line if device == "A" else gn_line
            vline(cell, "met1", x, start, end, 0.26)
            via(cell, x, end, "met1", "met2")

        # dummies at both ends, every terminal on vss
        outer = "top" if name == "top" else "bottom"
        for sign in (-1, 1):
            x0 = width / 2 + DUMMY_GAP if sign > 0 else -width / 2 - DUMMY_GAP - (PAIR_L + 2 * SD_WIDTH)
            dummy = mos(cell, "nfet_01v8", snap(x0), y, PAIR_W, PAIR_L, 1, pads={0: outer}, well=False)
            pad_y = dummy.pads[0][1]
            for k in (0, 1):
                strip_to(cell, dummy, k, pad_y)
            inner = min(dummy.strips) if sign > 0 else max(dummy.strips)
            rect(cell, "met1", inner - sign * 0.13, pad_y - 0.145, sign * (STRAP_X + STRAP_WIDTH / 2), pad_y + 0.145)

        # one implant a row, because the per-device ones leave gaps under the spacing rule
        edge = width / 2 + DUMMY_GAP + PAIR_L + 2 * SD_WIDTH + 0.125
        rect(cell, "nsdm", -edge, y - 0.125, edge, y + PAIR_W + 0.125)

    hline(cell, "met2", pair_strip_x(0), pair_strip_x(PAIR_FINGERS), gp_line, LINE)
    hline(cell, "met2", pair_strip_x(0), pair_strip_x(PAIR_FINGERS), gn_line, LINE)

    # inputs from the top edge
    vline(cell, "met3", -INPUT_X, 0.0, gp_line, VERTICAL)
    riser(cell, -INPUT_X, gp_line)
    vline(cell, "met3", INPUT_X, 0.0, gn_line, VERTICAL)
    riser(cell, INPUT_X, gn_line)
    return tracks


# --------------------------------------------------------------------------------------------------
# Cross-coupled pairs and resets
# --------------------------------------------------------------------------------------------------

def draw_cross(cell):
    """Cross-coupled NMOS over PMOS in a column a side; returns the y of the mid and drain rows."""
    mid = snap(CROSS_N_Y + 4.9)
    drain = snap(CROSS_N_Y + 0.85)
    p_drain = snap(RESET_Y + RESET_W / 2)
    for sign in (-1, 1):
        n = centred(cell, "nfet_01v8", sign * CROSS_X, CROSS_N_Y, CROSS_N_W, CROSS_N_L, fingers=4, bar="bottom")
        p = centred(cell, "pfet_01v8_lvt", sign * CROSS_X, CROSS_P_Y, CROSS_P_W, CROSS_P_L, fingers=2, bar="top")

        # NMOS sources onto mid, drains onto the latch node
        hline(cell, "met2", sign * MID_X, n.strips[4] if sign > 0 else n.strips[0], mid, TRACK)
        hline(cell, "met2", sign * LATCH_X, n.strips[3] if sign > 0 else n.strips[1], drain, TRACK)
        for k in (0, 2, 4):
            via(cell, n.strips[k], mid, "met1", "met2")
        for k in (1, 3):
            via(cell, n.strips[k], drain, "met1", "met2")
        riser(cell, sign * MID_X, mid)
        riser(cell, sign * LATCH_X, drain)

        # PMOS sources to the middle rail, drain to the latch reset's strip
        for k in (0, 2):
            strip_to(cell, p, k, VDD_TOP - RAIL_HEIGHT / 2)
        via(cell, p.strips[1], p_drain, "met1", "met2")
        hline(cell, "met2", p.strips[1], sign * LATCH_X, p_drain, LINE)

        # gate joiner between the two bars
        vline(cell, "met1", sign * CROSS_X, n.contact_y("bottom"), p.contact_y("top"), 0.3)

    # Cross-coupling: each latch node crosses the axis once on met2, to the far column's joiner, so
    # that both couple alike to clkd on the axis.
    hline(cell, "met2", -LATCH_X, CROSS_X, TWIST_A, LINE)
    riser(cell, -LATCH_X, TWIST_A)
    via(cell, CROSS_X, TWIST_A, "met1", "met2")
    hline(cell, "met2", LATCH_X, -CROSS_X, TWIST_B, LINE)
    riser(cell, LATCH_X, TWIST_B)
    via(cell, -CROSS_X, TWIST_B, "met1", "met2")
    return mid, drain


def draw_resets(cell):
    """Mid and latch resets a side, gates on one clock line; returns the mid riser's y."""
    middle = snap(RESET_Y + RESET_W / 2)
    for sign in (-1, 1):
        reset = centred(cell, "pfet_01v8", sign * RESET_X, RESET_Y, RESET_W, 0.15, fingers=2, bar="top")
        clock_line = reset.contact_y("top")
        mid_strip = reset.strips[0] if sign > 0 else reset.strips[2]
        latch_strip = reset.strips[2] if sign > 0 else reset.strips[0]
        riser(cell, mid_strip, middle, "met1")
        riser(cell, latch_strip, middle, "met1")
        strip_to(cell, reset, 1, VDD_TOP - RAIL_HEIGHT / 2)
        # one implant over the reset and the cross-coupled PMOS beside it
        inner = reset.box[0] if sign > 0 else reset.box[2]
        outer = sign * (CROSS_X + (2 * CROSS_P_L + 3 * SD_WIDTH) / 2)
        rect(cell, "psdm", inner - sign * 0.125, RESET_Y - 0.125, outer + sign * 0.125, CROSS_P_Y + CROSS_P_W + 0.125)
    hline(cell, "met1", -RESET_X, RESET_X, clock_line, LINE)
    riser(cell, 0.0, clock_line, "met1")
    return middle


# --------------------------------------------------------------------------------------------------
# Logic: clock buffer, output buffers, NAND SR latch, drivers
# --------------------------------------------------------------------------------------------------

def draw_logic(cell, bottom_rail_top):
    """P row under the middle rail, N row over the bottom rail; returns the pins and the levels."""
    p_bar = snap(LOGIC_P_Y - GATE_CONTACT - CONTACT / 2)
    level = [snap(p_bar - 0.65 - LEVEL_PITCH * i) for i in range(5)]
    n_bar = snap(level[4] - 0.6)
    n_top = snap(n_bar - GATE_CONTACT - CONTACT / 2)
    vdd_rail = VDD_TOP - RAIL_HEIGHT / 2
    vss_rail = bottom_rail_top - RAIL_HEIGHT / 2

    # second clock stage on the axis, drains on the centre strip
    clock_n = centred(cell, "nfet_01v8", 0.0, snap(n_top - 1.0), 1.0, 0.15, fingers=2, bar="top")
    clock_p = centred(cell, "pfet_01v8", 0.0, LOGIC_P_Y, 2.0, 0.15, fingers=2, bar="bottom")
    for k in (0, 2):
        strip_to(cell, clock_n, k, vss_rail)
        strip_to(cell, clock_p, k, vdd_rail)
    clock_n_mid = snap(n_top - 0.5)
    clock_p_mid = snap(LOGIC_P_Y + 1.0)
    riser(cell, 0.0, clock_n_mid, "met1")
    riser(cell, 0.0, clock_p_mid, "met1")
    vline(cell, "met3", 0.0, clock_n_mid, clock_p_mid, VERTICAL)
    vline(cell, "met1", 0.0, clock_n.contact_y("top"), clock_p.contact_y("bottom"), 0.3)

    columns = {}
    for sign in (-1, 1):
        side = {}
        for name, x, n_kind, wn, ln, wp, lp in LOGIC:
            xp = sign * x
            p = centred(cell, "pfet_01v8", xp, LOGIC_P_Y, wp, lp, bar="bottom")
            # a shorter N gate sits off the P gate so that both drains share one met3 column
            xn = snap(xp + sign * (lp - ln) / 2)
            n = centred(cell, n_kind, xn, snap(n_top - wn), wn, ln, bar="top")
            inner, outer = (0, 1) if sign > 0 else (1, 0)
            drain_x = p.strips[outer]
            n_pin = snap(n_top - wn / 2)
            p_pin = snap(LOGIC_P_Y + wp / 2)
            vline(cell, "met1", xp, p.contact_y("bottom"), n.contact_y("top"), 0.3)
            if xn != xp:
                rect(cell, "met1", min(xp, xn) - 0.15, n.contact_y("top") - 0.145,
                     max(xp, xn) + 0.15, n.contact_y("top") + 0.145)
            strip_to(cell, p, inner, vdd_rail)
            if name == "nand_b":
                # series stack joined to the next column's inner strip below the diffusion
                strip_to(cell, n, inner, vss_rail)
                riser(cell, drain_x, p_pin, "met1")
            else:
                if name != "nand_a":
                    strip_to(cell, n, inner, vss_rail)
                riser(cell, drain_x, n_pin, "met1")
                riser(cell, drain_x, p_pin, "met1")
                vline(cell, "met3", drain_x, n_pin, p_pin, VERTICAL)
            side[name] = {"n": n, "p": p, "gate": xp, "drain": drain_x, "p_pin": p_pin}
        strap_y = snap(n_top - 1.0 - 0.35)
        low_n = side["nand_b"]["n"]
        high_n = side["nand_a"]["n"]
        a = low_n.strips[1] if sign > 0 else low_n.strips[0]
        b = high_n.strips[0] if sign > 0 else high_n.strips[1]
        for device, index in ((low_n, 1 if sign > 0 else 0), (high_n, 0 if sign > 0 else 1)):
            strip_to(cell, device, index, strap_y - 0.13)
        rect(cell, "met1", min(a, b) - 0.13, strap_y - 0.13, max(a, b) + 0.13, strap_y + 0.13)
        columns[sign] = side

    # tracks between the rows
    for sign in (-1, 1):
        side = columns[sign]
        other = columns[-sign]
        # latch node from the core to the first buffer
        hline(cell, "met2", sign * LATCH_X, side["buf1"]["gate"], level[0], LINE)
        riser(cell, sign * LATCH_X, level[0])
        via(cell, side["buf1"]["gate"], level[0], "met1", "met2")
        # first buffer to the second, and the second to the NAND
        hline(cell, "met2", side["buf1"]["drain"], side["buf2"]["gate"], level[1], LINE)
        riser(cell, side["buf1"]["drain"], level[1])
        via(cell, side["buf2"]["gate"], level[1], "met1", "met2")
        hline(cell, "met2", side["buf2"]["drain"], side["nand_a"]["gate"], level[2], LINE)
        riser(cell, side["buf2"]["drain"], level[2])
        via(cell, side["nand_a"]["gate"], level[2], "met1", "met2")
        # NAND output to the far NAND and the near driver
        y = level[3] if sign < 0 else level[4]
        vline(cell, "met3", side["nand_b"]["drain"], side["nand_b"]["p_pin"], y, VERTICAL)
        hline(cell, "met2", other["nand_b"]["gate"], side["drive"]["gate"], y, LINE)
        via(cell, other["nand_b"]["gate"], y, "met1", "met2")
        riser(cell, side["nand_b"]["drain"], y)
        riser(cell, side["nand_a"]["drain"], y)
        via(cell, side["drive"]["gate"], y, "met1", "met2")
        # first clock stage: its drain to the axis stage's gate, clk to its own gate
        riser(cell, side["clock"]["drain"], level[1])
        via(cell, side["clock"]["gate"], level[2], "met1", "met2")
    hline(cell, "met2", -columns[1]["clock"]["drain"], columns[1]["clock"]["drain"], level[1], LINE)
    via(cell, 0.0, level[1], "met1", "met2")
    hline(cell, "met2", -columns[1]["clock"]["gate"], columns[1]["clock"]["gate"], level[2], LINE)

    # one implant a row, because the per-device ones leave gaps under the spacing rule
    reach = columns[1]["drive"]["p"].box[2] + 0.125
    rect(cell, "psdm", -reach, LOGIC_P_Y - 0.125, reach, LOGIC_P_Y + 2.0 + 0.125)
    rect(cell, "nsdm", -reach, n_top - 1.0 - 0.125, reach, n_top + 0.125)
    return columns, level


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(cell):
    top_rail = rail(cell, "p", 0.0, HALF_WIDTH - 0.4)
    tail_middle, tail_bar = draw_tail(cell)
    tracks = draw_pair(cell)
    cross_mid, cross_drain = draw_cross(cell)
    reset_middle = draw_resets(cell)

    # tail down to both rows, past the lower row's last track, so that mid_p and mid_n are crossed alike
    for sign in (-1, 1):
        vline(cell, "met3", sign * TAIL_X, tail_middle, tracks["bottom"]["mid_p"] - 0.5, VERTICAL)
        for row in ("top", "bottom"):
            riser(cell, sign * TAIL_X, tracks[row]["tail"])

    # mid verticals span the same height on both sides
    for sign in (-1, 1):
        vline(cell, "met3", sign * MID_X, tracks["top"]["mid_n"], reset_middle, VERTICAL)
    for row in ("top", "bottom"):
        riser(cell, -MID_X, tracks[row]["mid_p"])
        riser(cell, MID_X, tracks[row]["mid_n"])

    # ---- middle rail and logic -----------------------------------------------------------------
    vdd_rail = rail(cell, "n", VDD_TOP, HALF_WIDTH - 0.4)
    bottom_top = -36.3
    columns, level = draw_logic(cell, bottom_top)
    vss_rail = rail(cell, "p", bottom_top, 9.2)
    bottom = snap(bottom_top - RAIL_HEIGHT)

    # latch nodes from the core down to the first buffers, clkd down the axis to the second stage
    for sign in (-1, 1):
        vline(cell, "met3", sign * LATCH_X, cross_drain, level[0], VERTICAL)
    vline(cell, "met3", 0.0, tail_bar, snap(LOGIC_P_Y + 1.0), VERTICAL)

    # ---- wells, vss straps, side taps ----------------------------------------------------------
    rect(cell, "nwell", -HALF_WIDTH, snap(LOGIC_P_Y - 0.7), HALF_WIDTH, NWELL_TOP)
    for sign in (-1, 1):
        x = sign * SIDE_TAP_X
        tap(cell, "p", x - 0.205, CROSS_N_Y, x + 0.205, -1.3, well=False)
        rect(cell, "met1", x - 0.2, CROSS_N_Y, x + 0.2, -RAIL_HEIGHT)
    for sign in (-1, 1):
        x = sign * STRAP_X
        vline(cell, "met2", x, top_rail, vss_rail, STRAP_WIDTH)
        for y in (top_rail, vss_rail):
            via(cell, x, y, "met1", "met2", nx=2, ny=2)
        for row in ("top", "bottom"):
            pad_y = snap((ROW_TOP_Y + PAIR_W + GATE_CONTACT + CONTACT / 2) if row == "top"
                         else (ROW_BOTTOM_Y - GATE_CONTACT - CONTACT / 2))
            via(cell, x, pad_y, "met1", "met2")

    # A vss line on met2 along the outer edge of each row, so that the top row's mid_n track and the
    # bottom row's mid_p track see the same neighbour. Without them mid_n read 0.24 fF more to vss.
    for y in (snap(ROW_TOP_Y + PAIR_W + GATE_CONTACT + CONTACT / 2),
              snap(ROW_BOTTOM_Y - GATE_CONTACT - CONTACT / 2)):
        hline(cell, "met2", -STRAP_X, STRAP_X, y, LINE)

    # ---- ports ---------------------------------------------------------------------------------
    label(cell, "met1", "vss", 0.0, top_rail)
    label(cell, "met1", "vss", -8.0, vss_rail)
    label(cell, "met1", "vdd", -8.0, vdd_rail)
    label(cell, "met3", "gp", -INPUT_X, -0.3)
    label(cell, "met3", "gn", INPUT_X, -0.3)
    # out and outb run on met3 down to the bottom edge, where the channel takes them; clk comes up
    # on met4 because the axis holds clkd on met3
    pins = {}
    for name, sign in (("outb", -1), ("out", 1)):
        x = columns[sign]["drive"]["drain"]
        n_pin = snap(columns[sign]["drive"]["n"].y + 0.5)
        vline(cell, "met3", x, n_pin, bottom + VERTICAL / 2, VERTICAL)
        label(cell, "met3", name, x, bottom + 0.1)
        pins[name] = ("met3", x, bottom)
    via(cell, -CLOCK_PIN_X, level[2], "met2", "met4", vertical=True)
    vline(cell, "met4", -CLOCK_PIN_X, level[2], bottom + VERTICAL / 2, VERTICAL)
    label(cell, "met4", "clk", -CLOCK_PIN_X, bottom + 0.1)
    pins["clk"] = ("met4", -CLOCK_PIN_X, bottom)
    pins["gp"] = ("met3", -INPUT_X, 0.0)
    pins["gn"] = ("met3", INPUT_X, 0.0)

    return {
        "edge": (-HALF_WIDTH, HALF_WIDTH),
        "rails": {"vss": (snap(-RAIL_HEIGHT), 0.0),
                  "vdd": (snap(VDD_TOP - RAIL_HEIGHT), VDD_TOP),
                  "vss_logic": (bottom, bottom_top)},
        "pins": pins,
    }
