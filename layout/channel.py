# ==================================================================================================
# channel.py  Assembly of the comparator channel centaz_channel from its five drawn cells
# ==================================================================================================

import math

import klayout.db as db

import bias
import gain
import latch
import preamp
import sampler
from devices import label, nm, rect, snap, via, wire

# --------------------------------------------------------------------------------------------------
# Floorplan (um). The signal path stands on the axis x = 0, bottom up, so that every matched pair
# meets the next cell at mirrored x; supplies come in from trunks on the left, the bias sits to
# the right of the gain stage, beside the two cells it feeds. Every rail, edge and pin comes from
# the outline that the leaf's draw function returns; only the gaps between cells are set here.
# --------------------------------------------------------------------------------------------------

AP_GAP        = 3.0      # sampler to preamplifier, for the ap/an straps
OP_GAP        = 4.05     # preamplifier to gain stage, for the op/on jogs and the bias lanes
GP_GAP        = 2.2      # gain stage to the latch's gp/gn edge
BIAS_GAP      = 7.0      # gain stage to bias, for the bias lanes, vrefl and phi1
TOP_MARGIN    = 0.5      # out, outb and clk carried past the latch's edge to a whole micron

LEFT          = -44.0

# Supply trunks on met3, 3 um wide, for a peak supply current of 0.97 mA (decide bench at
# ff_1v90_125c on the extracted channel); each cell's 1 um met1 rail carries its own share.
VSS_TRUNK     = -40.0
VDD_TRUNK     = -36.0
TRUNK_W       = 3.0

# phi1 to the gain stage: up on met3 outside the supply trunks, across the gap above the
# preamplifier on met2, so that it crosses op and on alike, then up on met3 right of the gain
# stage to its pin. The trunks shield the riser from the preamplifier's op storage plate (inside
# them it added 0.11 fF to op and none to on), and a vss shield on met4 stands between the lane
# and the gain stage's gn storage plate (without it the lane added 0.69 fF to gn and none to gp).
PHI1_RISER_X  = -43.0
PHI1_GAP      = 0.6      # above the preamplifier
PHI1_UP       = 5.9      # right of the gain stage
SHIELD_X      = 5.0      # right of the gain stage, met4, 1 um wide
VREFL_UP      = 0.7      # right of the gain stage, vrefl's own lane on met3

# Matched pairs: ap/an on met3, op/on from the preamplifier's met4 risers jogging in to the gain
# stage's met3 inputs, gp/gn on met3
OP_JOG        = 2.05     # above the preamplifier
PAIR_W        = 0.4
RISER_W       = 1.0

# Bias lanes on met3 between the gain stage and the bias; each leaves the preamplifier's right edge,
# crosses the gap below the gain stage and climbs to the bias's pins
VREF_LANE     = 1.5      # right of the preamplifier
NBIAS_LANE    = 3.5
VREF_GAP      = 1.3      # above the preamplifier
NBIAS_GAP     = 2.7
VREF_UP       = 1.8      # right of the gain stage
NBIAS_UP      = 3.8
BIAS_VDD_UP   = 2.8      # met3 from the bias's vdd rail to the gain stage's
LANE_W        = 0.4
LINE          = 0.3


class Placed:
    """A leaf drawn by its script, with its outline, and where the channel puts it."""

    def __init__(self, top, module, name):
        self.cell = top.layout().create_cell(name)
        self.outline = module.draw(self.cell)
        self.x, self.y, self.mirror = 0.0, 0.0, False

    def put(self, top, x, y, mirror=False):
        self.x, self.y, self.mirror = x, y, mirror
        trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(nm(x), nm(y)))
        top.insert(db.CellInstArray(self.cell.cell_index(), trans))

    def point(self, x, y):
        return self.x + x, (self.y - y if self.mirror else self.y + y)

    def pin(self, net):
        return self.point(*self.outline["pins"][net][1:])

    def rails(self):
        for name, (y1, y2) in self.outline["rails"].items():
            ends = sorted((self.point(0.0, y1)[1], self.point(0.0, y2)[1]))
            yield name, tuple(ends)

    def rail(self, name):
        return dict(self.rails())[name]

    @property
    def left(self):
        return self.x + self.outline["edge"][0]

    @property
    def right(self):
        return self.x + self.outline["edge"][1]

    @property
    def bottom(self):
        return min(y1 for _, (y1, _) in self.rails())

    @property
    def top(self):
        return max(y2 for _, (_, y2) in self.rails())


def hline(cell, metal, x1, x2, y, width):
    wire(cell, metal, x1, y, x2, y, width)


def vline(cell, metal, x, y1, y2, width):
    wire(cell, metal, x, y1, x, y2, width)


def floorplan(top):
    """Draws the five leaves and places them; returns them by role."""
    cells = {
        "sampler": Placed(top, sampler, "centaz_sampler"),
        "preamp":  Placed(top, preamp, "centaz_preamp"),
        "gain":    Placed(top, gain, "centaz_gain"),
        "latch":   Placed(top, latch, "centaz_latch"),
        "bias":    Placed(top, bias, "centaz_bias"),
    }
    cells["sampler"].put(top, 0.0, 0.0)
    cells["preamp"].put(top, 0.0, snap(cells["sampler"].top + AP_GAP))
    cells["gain"].put(top, 0.0, snap(cells["preamp"].top + OP_GAP))
    cells["latch"].put(top, 0.0, snap(cells["gain"].top + GP_GAP), mirror=True)
    bias_x = snap(cells["gain"].right + BIAS_GAP - cells["bias"].outline["edge"][0])
    cells["bias"].put(top, bias_x, cells["gain"].y)
    return cells


def placements():
    """Each leaf instance's origin and mirror in the channel, for the strap-capacitance script."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = floorplan(layout.create_cell("centaz_channel"))
    return {"x" + role: (placed.x, placed.y, placed.mirror) for role, placed in cells.items()}


# --------------------------------------------------------------------------------------------------
# Supplies
# --------------------------------------------------------------------------------------------------

def draw_supplies(top, cells, height):
    rect(top, "met3", VSS_TRUNK - TRUNK_W / 2, 0.0, VSS_TRUNK + TRUNK_W / 2, height)
    rect(top, "met3", VDD_TRUNK - TRUNK_W / 2, 0.0, VDD_TRUNK + TRUNK_W / 2, height)
    label(top, "met3", "vss", VSS_TRUNK, 0.1)
    label(top, "met3", "vdd", VDD_TRUNK, 0.1)

    # each rail carried out on met1 to the trunk of its net, where a via array takes it up
    for role in ("sampler", "preamp", "gain", "latch"):
        placed = cells[role]
        for name, (y1, y2) in placed.rails():
            trunk = VSS_TRUNK if name.split("_")[0] == "vss" else VDD_TRUNK
            rect(top, "met1", trunk - TRUNK_W / 2, y1, placed.left, y2)
            via(top, trunk, (y1 + y2) / 2, "met1", "met3", nx=8, ny=2)

    # the bias shares the gain stage's rails: vss in line, vdd by a met3 strap up its left side
    amp, bias_cell = cells["gain"], cells["bias"]
    vss_y1, vss_y2 = bias_cell.rail("vss")
    rect(top, "met1", amp.right, vss_y1, bias_cell.left, vss_y2)
    bias_vdd, gain_vdd = bias_cell.rail("vdd"), amp.rail("vdd")
    strap_x = amp.right + BIAS_VDD_UP
    y_bias = (bias_vdd[0] + bias_vdd[1]) / 2
    y_gain = (gain_vdd[0] + gain_vdd[1]) / 2
    rect(top, "met1", strap_x - 0.5, bias_vdd[0], bias_cell.left, bias_vdd[1])
    rect(top, "met1", amp.right, gain_vdd[0], strap_x + 0.5, gain_vdd[1])
    vline(top, "met3", strap_x, y_bias, y_gain, 1.0)
    for y in (y_bias, y_gain):
        via(top, strap_x, y, "met1", "met3", nx=2, ny=2)


# --------------------------------------------------------------------------------------------------
# Signal path
# --------------------------------------------------------------------------------------------------

def straight(lower, upper):
    """The x that two pins share; a matched strap must not jog."""
    if abs(lower[0] - upper[0]) > 1e-6:
        raise ValueError(f"pins at x = {lower[0]} and {upper[0]} do not line up")
    return lower[0]


def draw_pairs(top, cells):
    for net_low, net_op, net_gp in (("ap", "op", "gp"), ("an", "on", "gn")):
        # ap/an from the sampler's top edge to the preamplifier's bottom edge
        start, end = cells["sampler"].pin(net_low), cells["preamp"].pin(net_low)
        vline(top, "met3", straight(start, end), start[1], end[1], PAIR_W)

        # op/on: the preamplifier's met4 risers step in to the gain stage's met3 inputs
        riser, entry = cells["preamp"].pin(net_op), cells["gain"].pin(net_op)
        jog_y = cells["preamp"].top + OP_JOG
        vline(top, "met4", riser[0], riser[1], jog_y, RISER_W)
        hline(top, "met4", riser[0], entry[0], jog_y, RISER_W)
        via(top, entry[0], jog_y, "met3", "met4")
        vline(top, "met3", entry[0], jog_y, entry[1], PAIR_W)

        # gp/gn from the gain stage's top edge to the latch's inputs, with one jog of equal
        # length on each side halfway across the gap where the two cells' pins differ
        start, end = cells["gain"].pin(net_gp), cells["latch"].pin(net_gp)
        if abs(start[0] - end[0]) < 1e-6:
            vline(top, "met3", start[0], start[1], end[1], PAIR_W)
        else:
            jog_y = snap((start[1] + end[1]) / 2)
            vline(top, "met3", start[0], start[1], jog_y, PAIR_W)
            hline(top, "met3", start[0], end[0], jog_y, PAIR_W)
            vline(top, "met3", end[0], jog_y, end[1], PAIR_W)


def draw_bias_lanes(top, cells):
    amp, bias_cell, pre = cells["gain"], cells["bias"], cells["preamp"]
    vref_lane, nbias_lane = pre.right + VREF_LANE, pre.right + NBIAS_LANE
    vref_gap, nbias_gap = pre.top + VREF_GAP, pre.top + NBIAS_GAP
    vref_up, nbias_up = amp.right + VREF_UP, amp.right + NBIAS_UP

    # vref: out of the preamplifier on met3, across below the gain stage, up to the bias's pin
    source, sink = pre.pin("vref"), bias_cell.pin("vref")
    hline(top, "met3", source[0], vref_lane, source[1], LANE_W)
    vline(top, "met3", vref_lane, source[1], vref_gap, LANE_W)
    hline(top, "met3", vref_lane, vref_up, vref_gap, LANE_W)
    vline(top, "met3", vref_up, vref_gap, sink[1], LANE_W)
    via(top, vref_up, sink[1], "met2", "met3")
    hline(top, "met2", vref_up, sink[0], sink[1], LINE)

    # nbias: out of the preamplifier on met2, up the outer lane, across above vref, then up
    # beside the gain stage, which it meets on met2, to the bias's pin
    source, tap_pin, sink = pre.pin("nbias"), amp.pin("nbias"), bias_cell.pin("nbias")
    hline(top, "met2", source[0], nbias_lane, source[1], LINE)
    via(top, nbias_lane, source[1], "met2", "met3")
    vline(top, "met3", nbias_lane, source[1], nbias_gap, LANE_W)
    hline(top, "met3", nbias_lane, nbias_up, nbias_gap, LANE_W)
    vline(top, "met3", nbias_up, nbias_gap, sink[1], LANE_W)
    hline(top, "met2", tap_pin[0], nbias_up, tap_pin[1], LINE)
    via(top, nbias_up, tap_pin[1], "met2", "met3")
    via(top, nbias_up, sink[1], "met2", "met3")
    hline(top, "met2", nbias_up, sink[0], sink[1], LINE)


def draw_second_storage(top, cells):
    amp, bias_cell, pre = cells["gain"], cells["bias"], cells["preamp"]

    # vrefl: out of the bias's left edge on met2, up its own met3 lane beside the gain stage
    source, sink = bias_cell.pin("vrefl"), amp.pin("vrefl")
    lane = amp.right + VREFL_UP
    hline(top, "met2", source[0], lane, source[1], LINE)
    via(top, lane, source[1], "met2", "met3")
    vline(top, "met3", lane, source[1], sink[1], LANE_W)
    hline(top, "met3", lane, sink[0], sink[1], LANE_W)

    # phi1 from the channel's phi1 line to the gain stage's pin
    start = cells["sampler"].pin("phi1")
    gap_y = pre.top + PHI1_GAP
    up_x = amp.right + PHI1_UP
    sink = amp.pin("phi1")
    via(top, PHI1_RISER_X, start[1], "met2", "met3")
    vline(top, "met3", PHI1_RISER_X, start[1], gap_y, LANE_W)
    via(top, PHI1_RISER_X, gap_y, "met2", "met3")
    hline(top, "met2", PHI1_RISER_X, up_x, gap_y, LINE)
    via(top, up_x, gap_y, "met2", "met3")
    vline(top, "met3", up_x, gap_y, sink[1], LANE_W)
    via(top, up_x, sink[1], "met1", "met3")
    hline(top, "met1", up_x, sink[0], sink[1], 0.29)

    # shield from the shared vss rail up past the lane's end
    shield_x = amp.right + SHIELD_X
    rail_y = sum(amp.rail("vss")) / 2
    vline(top, "met4", shield_x, rail_y, sink[1] + 1.0, 1.0)
    via(top, shield_x, rail_y, "met1", "met4")


def draw_controls(top, cells, height):
    # phases and chop on met2 from the sampler's left edge to the channel's
    for name in ("phi1", "phi2", "chop"):
        x, y = cells["sampler"].pin(name)
        hline(top, "met2", LEFT + LINE / 2, x, y, LINE)
        label(top, "met2", name, LEFT + 0.1, y)
    # phi1e on met1 from the preamplifier's left edge
    x, y = cells["preamp"].pin("phi1e")
    hline(top, "met1", LEFT + 0.145, x, y, 0.29)
    label(top, "met1", "phi1e", LEFT + 0.1, y)

    # inputs at the bottom edge, where the sampler has them
    for name in ("inp", "vcm", "inn"):
        x, y = cells["sampler"].pin(name)
        label(top, "met2", name, x, y)

    # out, outb and clk carried from the latch's edge to the channel's top edge
    for name, metal in (("out", "met3"), ("outb", "met3"), ("clk", "met4")):
        x, y = cells["latch"].pin(name)
        vline(top, metal, x, y, height - PAIR_W / 2, PAIR_W)
        label(top, metal, name, x, height - 0.1)


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(top):
    cells = floorplan(top)
    height = math.ceil(cells["latch"].top + TOP_MARGIN)

    draw_supplies(top, cells, height)
    draw_pairs(top, cells)
    draw_bias_lanes(top, cells)
    draw_second_storage(top, cells)
    draw_controls(top, cells, height)
