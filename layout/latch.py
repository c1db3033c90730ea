# ==================================================================================================
# latch.py  StrongARM latch with SR latch and drivers
# ==================================================================================================

from devices import (CONTACT, GATE_CONTACT, SD_WIDTH, gate_bar, label, mos, path, rect, snap, tap,
                     via, wire)

# --------------------------------------------------------------------------------------------------
# Floorplan (um, the cell's axis at x = 0, y falls from the top rail)
# --------------------------------------------------------------------------------------------------

HALF_WIDTH     = 10.6     # rails and vdd straps
STRAP_X        = 10.3
STRAP_WIDTH    = 0.6
RAIL_HEIGHT    = 0.9

PAIR_W         = 5.75     # 16 fingers a side make 92 um
PAIR_L         = 0.7
PAIR_FINGERS   = 16       # a row, 8 units of two fingers sharing a drain
ROW_TOP        = "ABBABAAB"
ROW_BOTTOM     = "BAABABBA"
DUMMY_GAP      = 0.27

TAIL_X         = 0.79     # tail strips, met3 down to both rows
MID_X          = 1.55     # mid_p / mid_n met3
LATCH_X        = 3.4      # latch_n / latch_p met3
INPUT_X        = 5.0      # gp / gn met3
CROSS_X        = 2.4      # cross-coupled columns
CLOCK_PIN_X    = 1.0      # clk leaves on met4 left of the axis
VSS_TOP        = -25.28   # top edge of the middle rail

TRACK          = 0.4      # met2 over the pair and the cross-coupled rows
LINE           = 0.3      # met2 in channels
VERTICAL       = 0.4      # met3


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
    """Horizontal supply rail, met1 over a tap row."""
    rect(cell, "met1", -HALF_WIDTH, y_top - RAIL_HEIGHT, HALF_WIDTH, y_top)
    centre = y_top - RAIL_HEIGHT / 2
    tap(cell, polarity, -x_half, centre - 0.205, x_half, centre + 0.205, well=False)
    return centre


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(cell):
    top_rail = rail(cell, "n", 0.0, 9.4)

    # ---- tail and clock bar --------------------------------------------------------------------
    tail_y = -2.3
    tail = centred(cell, "pfet_01v8", 0.0, tail_y, 1.0, 0.5, fingers=4, bar="bottom")
    for k in (0, 2, 4):
        strip_to(cell, tail, k, -RAIL_HEIGHT)
    tail_mid = snap(tail_y + 0.5)
    for sign in (-1, 1):
        riser(cell, sign * TAIL_X, tail_mid, "met1")
    tail_bar = snap(tail.contact_y("bottom"))
    riser(cell, 0.0, tail_bar, "met1")

    # ---- input pair rows -----------------------------------------------------------------------
    row_top_y = -9.15
    row_bottom_y = -17.23
    bar_top = snap(row_top_y - GATE_CONTACT - CONTACT / 2)
    gp_line = snap(bar_top - 0.5)
    gn_line = snap(gp_line - 0.6)
    bar_bottom = snap(gn_line - 0.5)

    width = PAIR_FINGERS * PAIR_L + (PAIR_FINGERS + 1) * SD_WIDTH
    tracks = {}
    for name, y, pattern, side in (("top", row_top_y, ROW_TOP, "bottom"),
                                   ("bottom", row_bottom_y, ROW_BOTTOM, "top")):
        row = mos(cell, "pfet_01v8_lvt", snap(-width / 2), y, PAIR_W, PAIR_L, PAIR_FINGERS, well=False)
        levels = {"mid_n": snap(y + 4.9), "tail": snap(y + PAIR_W / 2), "mid_p": snap(y + 0.85)}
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

        # dummies at both ends, every terminal on vdd
        outer = "top" if name == "top" else "bottom"
        for sign in (-1, 1):
            x0 = width / 2 + DUMMY_GAP if sign > 0 else -width / 2 - DUMMY_GAP - (PAIR_L + 2 * SD_WIDTH)
            dummy = mos(cell, "pfet_01v8_lvt", snap(x0), y, PAIR_W, PAIR_L, 1, pads={0: outer}, well=False)
            pad_y = dummy.pads[0][1]
            for k in (0, 1):
                strip_to(cell, dummy, k, pad_y)
            inner = min(dummy.strips) if sign > 0 else max(dummy.strips)
            rect(cell, "met1", inner - sign * 0.13, pad_y - 0.145, sign * (STRAP_X + STRAP_WIDTH / 2), pad_y + 0.145)
            via(cell, sign * STRAP_X, pad_y, "met1", "met2")

    hline(cell, "met2", pair_strip_x(0), pair_strip_x(PAIR_FINGERS), gp_line, LINE)
    hline(cell, "met2", pair_strip_x(0), pair_strip_x(PAIR_FINGERS), gn_line, LINE)

    # inputs from the top edge
    vline(cell, "met3", -INPUT_X, 0.0, gp_line, VERTICAL)
    riser(cell, -INPUT_X, gp_line)
    vline(cell, "met3", INPUT_X, 0.0, gn_line, VERTICAL)
    riser(cell, INPUT_X, gn_line)

    # tail down to both rows
    for sign in (-1, 1):
        # run past the lower row's last track, so that mid_p and mid_n are crossed alike
        vline(cell, "met3", sign * TAIL_X, tail_mid, tracks["bottom"]["mid_p"] - 0.5, VERTICAL)
        for row in ("top", "bottom"):
            riser(cell, sign * TAIL_X, tracks[row]["tail"])

    # ---- cross-coupled PMOS --------------------------------------------------------------------
    cross_p_y = -20.23
    cross_n_y = -23.43
    reset_y = -24.88
    columns = {}
    for sign in (-1, 1):
        p = centred(cell, "pfet_01v8_lvt", sign * CROSS_X, cross_p_y, 2.0, 0.35, fingers=4, bar="bottom")
        n = centred(cell, "nfet_01v8", sign * CROSS_X, cross_n_y, 1.0, 1.0, fingers=2, bar="top")
        columns[sign] = (p, n)
        mid = snap(cross_p_y + 1.5)
        drain = snap(cross_p_y + 0.5)
        hline(cell, "met2", p.strips[0], p.strips[-1], mid, TRACK)
        hline(cell, "met2", sign * LATCH_X, p.strips[1] if sign > 0 else p.strips[3], drain, TRACK)
        for k in (0, 2, 4):
            via(cell, p.strips[k], mid, "met1", "met2")
        for k in (1, 3):
            via(cell, p.strips[k], drain, "met1", "met2")
        riser(cell, sign * MID_X, mid)
        riser(cell, sign * LATCH_X, drain)

        # gate joiner between the two bars
        p_bar = p.contact_y("bottom")
        n_bar = n.contact_y("top")
        vline(cell, "met1", sign * CROSS_X, p_bar, n_bar, 0.3)

        # cross-coupled NMOS drain and sources
        n_drain = snap(cross_n_y + 0.5)
        hline(cell, "met2", sign * LATCH_X, n.strips[1], n_drain, TRACK)
        via(cell, n.strips[1], n_drain, "met1", "met2")
        riser(cell, sign * LATCH_X, n_drain)
        for k in (0, 2):
            strip_to(cell, n, k, VSS_TOP)
        tap_x = sign * 4.2
        tap(cell, "p", min(tap_x, tap_x + sign * 0.41), cross_n_y, max(tap_x, tap_x + sign * 0.41), cross_n_y + 1.0)
        outer = n.strips[2] if sign > 0 else n.strips[0]
        rect(cell, "met1", min(outer, sign * 4.4), cross_n_y + 0.35, max(outer, sign * 4.4), cross_n_y + 0.65)

    # Cross-coupling as a twisted pair: each net runs the upper track on its own half and the
    # lower one on the far half, so both see the same neighbours. latch_p crosses under on met1.
    cross_a = snap(cross_p_y - 0.85)
    cross_b = snap(cross_p_y - 1.35)
    twist = 0.5
    hline(cell, "met2", -LATCH_X, -twist, cross_a, LINE)
    vline(cell, "met2", -twist, cross_a, cross_b, LINE)
    hline(cell, "met2", -twist, CROSS_X, cross_b, LINE)
    riser(cell, -LATCH_X, cross_a)
    via(cell, CROSS_X, cross_b, "met1", "met2")
    hline(cell, "met2", LATCH_X, twist, cross_a, LINE)
    via(cell, twist, cross_a, "met1", "met2")
    path(cell, "met1", [(twist, cross_a), (twist, cross_b), (-2 * twist, cross_b)], 0.26)
    via(cell, -2 * twist, cross_b, "met1", "met2")
    hline(cell, "met2", -2 * twist, -CROSS_X, cross_b, LINE)
    riser(cell, LATCH_X, cross_a)
    via(cell, -CROSS_X, cross_b, "met1", "met2")

    # ---- reset devices -------------------------------------------------------------------------
    reset_mid = snap(reset_y + 0.25)
    for sign in (-1, 1):
        reset = centred(cell, "nfet_01v8", sign * 1.99, reset_y, 0.5, 0.15, fingers=2, bar="top")
        clock_line = reset.contact_y("top")
        latch_strip = reset.strips[0] if sign < 0 else reset.strips[2]
        mid_strip = reset.strips[2] if sign < 0 else reset.strips[0]
        riser(cell, mid_strip, reset_mid, "met1")
        via(cell, latch_strip, reset_mid, "met1", "met2")
        hline(cell, "met2", latch_strip, sign * LATCH_X, reset_mid, LINE)
        riser(cell, sign * LATCH_X, reset_mid)
        strip_to(cell, reset, 1, VSS_TOP)
        via(cell, sign * 1.99, clock_line, "met1", "met2")
    hline(cell, "met2", -1.99, 1.99, clock_line, LINE)
    riser(cell, 0.0, clock_line)

    # mid verticals span the same height on both sides
    for sign in (-1, 1):
        vline(cell, "met3", sign * MID_X, tracks["top"]["mid_n"], reset_mid, VERTICAL)
    for row in ("top", "bottom"):
        riser(cell, -MID_X, tracks[row]["mid_p"])
        riser(cell, MID_X, tracks[row]["mid_n"])

    # ---- vss rail ------------------------------------------------------------------------------
    vss_rail = rail(cell, "p", VSS_TOP, 9.4)

    # ---- logic ---------------------------------------------------------------------------------
    logic_n_y = -27.78
    level = [snap(logic_n_y - 0.8 - 0.6 * i) for i in range(4)]
    logic_p_top = snap(level[3] - 0.815)
    vdd_rail_top = snap(logic_p_top - 2.0 - 0.4)

    # clock inverter on the axis
    clock_n = centred(cell, "nfet_01v8", 0.0, logic_n_y, 0.5, 0.15, fingers=2, bar="bottom")
    clock_p = centred(cell, "pfet_01v8", 0.0, logic_p_top - 1.0, 1.0, 0.15, fingers=2, bar="top")
    for k in (0, 2):
        strip_to(cell, clock_n, k, vss_rail)
        strip_to(cell, clock_p, k, vdd_rail_top)
    clock_n_mid = snap(logic_n_y + 0.25)
    clock_p_mid = snap(logic_p_top - 0.5)
    riser(cell, 0.0, clock_n_mid, "met1")
    riser(cell, 0.0, clock_p_mid, "met1")
    vline(cell, "met3", 0.0, clock_p_mid, tail_bar, VERTICAL)
    vline(cell, "met1", 0.0, clock_n.contact_y("bottom"), clock_p.contact_y("top"), 0.3)

    # logic columns from the axis outward: centre, N and P widths
    logic = (
        ("nand_b", 1.4,  1.0,  1.0),
        ("nand_a", 2.45, 1.0,  1.0),
        ("inv",    4.3,  0.42, 1.0),
        ("drive",  5.5,  1.0,  2.0),
    )
    pins = {}
    for sign in (-1, 1):
        side = {}
        for name, x, wn, wp in logic:
            xc = sign * x
            n = centred(cell, "nfet_01v8", xc, logic_n_y, wn, 0.15, bar="bottom")
            p = centred(cell, "pfet_01v8", xc, logic_p_top - wp, wp, 0.15, bar="top")
            inner, outer = (0, 1) if sign > 0 else (1, 0)
            vline(cell, "met1", xc, n.contact_y("bottom"), p.contact_y("top"), 0.3)
            drain_x = n.strips[outer]
            n_pin = snap(logic_n_y + wn / 2)
            p_pin = snap(logic_p_top - wp / 2)
            strip_to(cell, p, inner, vdd_rail_top)
            if name == "nand_b":
                # series stack joined to the next column's inner strip above the diffusion
                strip_to(cell, n, inner, vss_rail)
                riser(cell, drain_x, p_pin, "met1")
            else:
                if name != "nand_a":
                    strip_to(cell, n, inner, vss_rail)
                riser(cell, drain_x, n_pin, "met1")
                riser(cell, drain_x, p_pin, "met1")
                vline(cell, "met3", drain_x, n_pin, p_pin, VERTICAL)
            side[name] = {"n": n, "gate": xc, "drain": drain_x, "p_pin": p_pin}
        strap_y = snap(logic_n_y + 1.3)
        low_n = side["nand_b"]["n"]
        high_n = side["nand_a"]["n"]
        a = low_n.strips[1] if sign > 0 else low_n.strips[0]
        b = high_n.strips[0] if sign > 0 else high_n.strips[1]
        for device, index in ((low_n, 1 if sign > 0 else 0), (high_n, 0 if sign > 0 else 1)):
            strip_to(cell, device, index, strap_y + 0.13)
        rect(cell, "met1", min(a, b) - 0.13, strap_y - 0.13, max(a, b) + 0.13, strap_y + 0.13)
        pins[sign] = side

    # logic tracks
    for sign in (-1, 1):
        side = pins[sign]
        other = pins[-sign]
        # latch node from the core to the inverter gate
        vline(cell, "met3", sign * LATCH_X, cross_p_y + 0.5, level[0], VERTICAL)
        hline(cell, "met2", sign * LATCH_X, side["inv"]["gate"], level[0], LINE)
        riser(cell, sign * LATCH_X, level[0])
        via(cell, side["inv"]["gate"], level[0], "met1", "met2")
        # inverter output to the NAND
        hline(cell, "met2", side["inv"]["drain"], side["nand_a"]["gate"], level[1], LINE)
        riser(cell, side["inv"]["drain"], level[1])
        via(cell, side["nand_a"]["gate"], level[1], "met1", "met2")
        # NAND output to the far NAND and the near driver
        y = level[2] if sign > 0 else level[3]
        vline(cell, "met3", side["nand_b"]["drain"], side["nand_b"]["p_pin"], y, VERTICAL)
        hline(cell, "met2", other["nand_b"]["gate"], side["drive"]["gate"], y, LINE)
        via(cell, other["nand_b"]["gate"], y, "met1", "met2")
        riser(cell, side["nand_b"]["drain"], y)
        riser(cell, side["nand_a"]["drain"], y)
        via(cell, side["drive"]["gate"], y, "met1", "met2")

    vdd_rail = rail(cell, "n", vdd_rail_top, 6.0)

    # ---- wells, threshold implant, vdd straps --------------------------------------------------
    rect(cell, "nwell", -HALF_WIDTH, cross_p_y - 0.3, HALF_WIDTH, 0.0)
    rect(cell, "nwell", -6.5, vdd_rail_top - RAIL_HEIGHT - 0.1, 6.5, logic_p_top + 0.18)
    rect(cell, "lvtn", -9.8, cross_p_y - 0.18, 9.8, row_top_y + PAIR_W + 0.18)

    # One implant a row, because the per-device ones leave gaps under the 0.38 um spacing rule.
    edge = width / 2 + DUMMY_GAP + PAIR_L + 2 * SD_WIDTH + 0.125
    for y in (row_top_y, row_bottom_y):
        rect(cell, "psdm", -edge, y - 0.125, edge, y + PAIR_W + 0.125)
    rect(cell, "nsdm", -5.99, logic_n_y - 0.125, 5.99, logic_n_y + 1.125)
    rect(cell, "psdm", -5.99, logic_p_top - 2.125, 5.99, logic_p_top + 0.125)

    # well taps down both sides, so that no pdiff is 15 um from a tap
    for sign in (-1, 1):
        x = sign * 10.2
        tap(cell, "n", x - 0.205, cross_p_y, x + 0.205, -1.2, well=False)
        rect(cell, "met1", x - 0.2, cross_p_y, x + 0.2, -RAIL_HEIGHT)
    for sign in (-1, 1):
        x = sign * STRAP_X
        vline(cell, "met2", x, top_rail, vdd_rail, STRAP_WIDTH)
        for y in (top_rail, vdd_rail):
            via(cell, x, y, "met1", "met2", nx=2, ny=2)

    # ---- ports ---------------------------------------------------------------------------------
    label(cell, "met1", "vdd", 0.0, top_rail)
    label(cell, "met1", "vss", -8.0, vss_rail)
    label(cell, "met3", "gp", -INPUT_X, -0.3)
    label(cell, "met3", "gn", INPUT_X, -0.3)
    # out and outb run on met3 down to the bottom edge, where the channel takes them. clk leaves
    # its gate line on met2 and drops on met4, because the axis holds the inverted clock on met3.
    bottom = snap(vdd_rail - RAIL_HEIGHT / 2)
    for name, x in (("out", pins[-1]["drive"]["drain"]), ("outb", pins[1]["drive"]["drain"])):
        vline(cell, "met3", x, level[1], bottom + VERTICAL / 2, VERTICAL)
        label(cell, "met3", name, x, bottom + 0.1)
    via(cell, 0.0, level[1], "met1", "met2")
    hline(cell, "met2", 0.0, -CLOCK_PIN_X, level[1], LINE)
    via(cell, -CLOCK_PIN_X, level[1], "met2", "met4")
    vline(cell, "met4", -CLOCK_PIN_X, level[1], bottom + VERTICAL / 2, VERTICAL)
    label(cell, "met4", "clk", -CLOCK_PIN_X, bottom + 0.1)

    # drawn downward from the gp/gn edge at y = 0; the channel places it mirrored
    end = bottom + VERTICAL / 2
    ports = {"gp": ("met3", -INPUT_X, -0.3), "gn": ("met3", INPUT_X, -0.3),
             "out": ("met3", pins[-1]["drive"]["drain"], end), "outb": ("met3", pins[1]["drive"]["drain"], end),
             "clk": ("met4", -CLOCK_PIN_X, end)}
    rails = {"vdd": (-RAIL_HEIGHT, 0.0), "vss": (VSS_TOP - RAIL_HEIGHT, VSS_TOP),
             "vdd_logic": (vdd_rail_top - RAIL_HEIGHT, vdd_rail_top)}
    return {"edge": (-HALF_WIDTH, HALF_WIDTH), "rails": rails, "pins": ports}
