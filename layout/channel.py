# ==================================================================================================
# channel.py  Assembly of the comparator channel centaz_channel from its five drawn cells
# ==================================================================================================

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
# the right of the gain stage, beside the two cells it feeds.
# --------------------------------------------------------------------------------------------------

SAMPLER_Y     = 0.0      # 29.8 tall
PREAMP_Y      = 32.8     # 3 um for the ap/an straps
GAIN_Y        = 100.75   # 4 um for the op/on jogs and the bias lanes
LATCH_Y       = 165.55   # mirrored: its gp/gn edge faces the gain stage 2 um below
BIAS_X        = 34.8     # its left edge 4 um right of the gain stage
BIAS_Y        = GAIN_Y   # vss rails in line

LEFT          = -40.0
TOP           = 201.0    # out, outb and clk carried 1 um past the latch's edge

# Supply trunks on met3, 3 um wide, for a peak supply current of 0.97 mA (decide bench at
# ff_1v90_125c on the extracted channel); each cell's 1 um met1 rail carries its own share.
VSS_TRUNK     = -38.0
VDD_TRUNK     = -34.0
TRUNK_W       = 3.0

# Cell rails, (bottom, top) in channel coordinates; the latch rails stop at its 10.6 um half width
RAILS = {
    "sampler": {"vss": (0.0, 1.0), "vdd": (28.8, 29.8)},
    "preamp":  {"vss": (32.8, 33.8), "vdd": (95.7, 96.7)},
    "gain":    {"vss": (100.75, 101.75), "vdd": (162.35, 163.35)},
    "latch":   {"vdd": (165.55, 166.45), "vss": (190.83, 191.73), "vdd_logic": (199.145, 200.045)},
}
LEFT_EDGE = {"sampler": -13.8, "preamp": -31.5, "gain": -14.0, "latch": -10.6}

# Matched pairs: ap/an on met3 at -/+3, op/on from the preamplifier's met4 risers at -/+9.6 to the
# gain stage's met3 inputs at -/+6, gp/gn on met3 at -/+5
AP_X          = 3.0
OP_RISER_X    = 9.6
OP_INPUT_X    = 6.0
OP_JOG_Y      = 98.75
GP_X          = 5.0
PAIR_W        = 0.4
RISER_W       = 1.0

# Bias lanes on met3 between the gain stage and the bias; each leaves the preamplifier's right edge,
# crosses the gap below the gain stage and climbs to the bias's pins
VREF_LANE_X   = 33.0     # beside the preamplifier
NBIAS_LANE_X  = 35.0
VREF_GAP_Y    = 98.0
NBIAS_GAP_Y   = 99.4
VREF_UP_X     = 15.6     # beside the gain stage
NBIAS_UP_X    = 16.8
LANE_W        = 0.4
BIAS_VDD_X    = 16.2     # met3 from the bias's vdd rail to the gain stage's

# Pins of the cells, in channel coordinates
PREAMP_NBIAS_Y = PREAMP_Y + 1.6
PREAMP_VREF_Y  = PREAMP_Y + 49.965
PREAMP_PHI1E_Y = PREAMP_Y + 48.8
GAIN_NBIAS_Y   = GAIN_Y + 9.965
BIAS_NBIAS_Y   = BIAS_Y + 28.3
BIAS_VREF_Y    = BIAS_Y + 26.8
BIAS_LEFT      = BIAS_X - 16.8
BIAS_VDD       = (BIAS_Y + 40.0, BIAS_Y + 41.0)
PHASE_PINS     = {"phi1": 3.25, "phi2": 3.85, "chop": 4.45}
LATCH_PIN_END  = 200.045
OUT_X          = 5.72
CLK_X          = -1.0
LINE           = 0.3


def leaf(top, module, name):
    cell = top.layout().create_cell(name)
    module.draw(cell)
    return cell


def place(top, cell, x, y, mirror=False):
    trans = db.Trans(db.Trans.M0 if mirror else db.Trans.R0, db.Vector(nm(x), nm(y)))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def hline(cell, metal, x1, x2, y, width):
    wire(cell, metal, x1, y, x2, y, width)


def vline(cell, metal, x, y1, y2, width):
    wire(cell, metal, x, y1, x, y2, width)


# --------------------------------------------------------------------------------------------------
# Supplies
# --------------------------------------------------------------------------------------------------

def draw_supplies(top):
    rect(top, "met3", VSS_TRUNK - TRUNK_W / 2, 0.0, VSS_TRUNK + TRUNK_W / 2, TOP)
    rect(top, "met3", VDD_TRUNK - TRUNK_W / 2, 0.0, VDD_TRUNK + TRUNK_W / 2, TOP)
    label(top, "met3", "vss", VSS_TRUNK, 0.1)
    label(top, "met3", "vdd", VDD_TRUNK, 0.1)

    # each rail carried out on met1 to the trunk of its net, where a via array takes it up
    for block, rails in RAILS.items():
        for name, (y1, y2) in rails.items():
            net = "vss" if name == "vss" else "vdd"
            trunk = VSS_TRUNK if net == "vss" else VDD_TRUNK
            rect(top, "met1", trunk - TRUNK_W / 2, y1, LEFT_EDGE[block], y2)
            via(top, trunk, (y1 + y2) / 2, "met1", "met3", nx=8, ny=2)

    # the bias shares the gain stage's rails: vss in line, vdd by a met3 strap up its left side
    rect(top, "met1", gain.EDGE, BIAS_Y, BIAS_LEFT, BIAS_Y + 1.0)
    y_bias = (BIAS_VDD[0] + BIAS_VDD[1]) / 2
    y_gain = sum(RAILS["gain"]["vdd"]) / 2
    rect(top, "met1", BIAS_VDD_X - 0.5, BIAS_VDD[0], BIAS_LEFT, BIAS_VDD[1])
    rect(top, "met1", gain.EDGE, RAILS["gain"]["vdd"][0], BIAS_VDD_X + 0.5, RAILS["gain"]["vdd"][1])
    vline(top, "met3", BIAS_VDD_X, y_bias, y_gain, 1.0)
    for y in (y_bias, y_gain):
        via(top, BIAS_VDD_X, y, "met1", "met3", nx=2, ny=2)


# --------------------------------------------------------------------------------------------------
# Signal path
# --------------------------------------------------------------------------------------------------

def draw_pairs(top):
    for sign in (-1, 1):
        # ap/an from the sampler's top edge to the preamplifier's bottom edge
        vline(top, "met3", sign * AP_X, SAMPLER_Y + 29.6, PREAMP_Y + 0.2, PAIR_W)

        # op/on: the preamplifier's met4 risers step in to the gain stage's met3 inputs
        x_riser, x_input = sign * OP_RISER_X, sign * OP_INPUT_X
        vline(top, "met4", x_riser, PREAMP_Y + 63.4, OP_JOG_Y, RISER_W)
        hline(top, "met4", x_riser, x_input, OP_JOG_Y, RISER_W)
        via(top, x_input, OP_JOG_Y, "met3", "met4")
        vline(top, "met3", x_input, OP_JOG_Y, GAIN_Y + 0.2, PAIR_W)

        # gp/gn from the gain stage's top edge to the latch's inputs
        vline(top, "met3", sign * GP_X, GAIN_Y + 62.4, LATCH_Y + 0.3, PAIR_W)


def draw_bias_lanes(top):
    # vref: out of the preamplifier on met3, across below the gain stage, up to the bias's pin
    hline(top, "met3", 31.5 - 0.2, VREF_LANE_X, PREAMP_VREF_Y, LANE_W)
    vline(top, "met3", VREF_LANE_X, PREAMP_VREF_Y, VREF_GAP_Y, LANE_W)
    hline(top, "met3", VREF_LANE_X, VREF_UP_X, VREF_GAP_Y, LANE_W)
    vline(top, "met3", VREF_UP_X, VREF_GAP_Y, BIAS_VREF_Y, LANE_W)
    via(top, VREF_UP_X, BIAS_VREF_Y, "met2", "met3")
    hline(top, "met2", VREF_UP_X, BIAS_LEFT + 0.2, BIAS_VREF_Y, LINE)

    # nbias: out of the preamplifier on met2, up the outer lane, across above vref, then up
    # beside the gain stage, which it meets on met2, to the bias's pin
    hline(top, "met2", 31.5 - 0.2, NBIAS_LANE_X, PREAMP_NBIAS_Y, LINE)
    via(top, NBIAS_LANE_X, PREAMP_NBIAS_Y, "met2", "met3")
    vline(top, "met3", NBIAS_LANE_X, PREAMP_NBIAS_Y, NBIAS_GAP_Y, LANE_W)
    hline(top, "met3", NBIAS_LANE_X, NBIAS_UP_X, NBIAS_GAP_Y, LANE_W)
    vline(top, "met3", NBIAS_UP_X, NBIAS_GAP_Y, BIAS_NBIAS_Y, LANE_W)
    hline(top, "met2", gain.EDGE - 0.2, NBIAS_UP_X, GAIN_NBIAS_Y, LINE)
    via(top, NBIAS_UP_X, GAIN_NBIAS_Y, "met2", "met3")
    via(top, NBIAS_UP_X, BIAS_NBIAS_Y, "met2", "met3")
    hline(top, "met2", NBIAS_UP_X, BIAS_LEFT + 0.2, BIAS_NBIAS_Y, LINE)


def draw_controls(top):
    # phases and chop on met2 from the sampler's left edge to the channel's
    for name, y in PHASE_PINS.items():
        hline(top, "met2", LEFT + LINE / 2, -13.8 + 0.2, SAMPLER_Y + y, LINE)
        label(top, "met2", name, LEFT + 0.1, SAMPLER_Y + y)
    # phi1e on met1 from the preamplifier's left edge
    hline(top, "met1", LEFT + 0.145, -31.5 + 0.2, PREAMP_PHI1E_Y, 0.29)
    label(top, "met1", "phi1e", LEFT + 0.1, PREAMP_PHI1E_Y)

    # inputs at the bottom edge, where the sampler has them
    for name, x in (("inp", -4.0), ("vcm", 0.0), ("inn", 4.0)):
        label(top, "met2", name, x, SAMPLER_Y + 0.1)

    # out, outb and clk carried from the latch's edge to the channel's top edge
    for name, x in (("out", -OUT_X), ("outb", OUT_X)):
        vline(top, "met3", x, LATCH_PIN_END - 0.2, TOP - PAIR_W / 2, PAIR_W)
        label(top, "met3", name, x, TOP - 0.1)
    vline(top, "met4", CLK_X, LATCH_PIN_END - 0.2, TOP - PAIR_W / 2, PAIR_W)
    label(top, "met4", "clk", CLK_X, TOP - 0.1)


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(top):
    cells = {
        "sampler": leaf(top, sampler, "centaz_sampler"),
        "preamp":  leaf(top, preamp, "centaz_preamp"),
        "gain":    leaf(top, gain, "centaz_gain"),
        "latch":   leaf(top, latch, "centaz_latch"),
        "bias":    leaf(top, bias, "centaz_bias"),
    }
    place(top, cells["sampler"], 0.0, SAMPLER_Y)
    place(top, cells["preamp"], 0.0, PREAMP_Y)
    place(top, cells["gain"], 0.0, GAIN_Y)
    place(top, cells["latch"], 0.0, LATCH_Y, mirror=True)
    place(top, cells["bias"], BIAS_X, BIAS_Y)

    draw_supplies(top)
    draw_pairs(top)
    draw_bias_lanes(top)
    draw_controls(top)
