# ==================================================================================================
# devices.py  SKY130 device and wiring primitives on klayout.db
# ==================================================================================================

import math
from dataclasses import dataclass, field

import klayout.db as db

# --------------------------------------------------------------------------------------------------
# Layers
# --------------------------------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}

TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li", "met1", "met2", "met3", "met4"]

# --------------------------------------------------------------------------------------------------
# Rules (um)
# --------------------------------------------------------------------------------------------------

GRID          = 0.005
CONTACT       = 0.17     # licon and mcon
CONTACT_SPACE = 0.17     # licon
SD_WIDTH      = 0.29     # contacted diffusion between gates
SD_INSET      = 0.06     # diffusion around licon
LI_END        = 0.08     # li past the last licon
MCON_SPACE    = 0.19
M1_MIN_AREA   = 0.083
SD_METAL      = 0.26     # met1 on a strip, wide enough for via1
ENDCAP        = 0.13     # poly past diffusion
GATE_CONTACT  = 0.28     # diffusion edge to poly licon, above 0.235 to pdiff
POLY_AROUND   = 0.08     # poly around a poly licon
NPC_AROUND    = 0.1
IMPLANT       = 0.125
LVTN_AROUND   = 0.18
NWELL_AROUND  = 0.18
TAP_WIDTH     = 0.41
TAP_INSET     = 0.12

# cut, space, enclosure below, enclosure above, minimum area below and above
VIAS = {
    ("li", "met1"):   ("mcon", 0.17, 0.19, 0.0,   0.06,  0.0561, 0.083),
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.085, 0.085, 0.083,  0.0676),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.085, 0.0676, 0.24),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09,  0.065, 0.24,   0.24),
}

MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

RES_WIDTH      = 1.41
RES_HEAD       = 2.16    # contacted poly at each end, outside the marker
RES_SLOT       = (0.19, 2.0)
RES_SLOT_SPACE = 0.52
RES_NPC        = 0.095
RES_RPM        = 0.2

CAP_METAL3     = 0.14    # bottom plate around capm
CAP_VIA3_IN    = 0.14    # capm around via3
CAP_TAB        = 0.6     # bottom plate below capm that holds the via2 row
CAP_VIA2_GAP   = 0.1     # via2 to capm

MOS_KINDS = {
    "nfet_01v8":     ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8":     ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


# --------------------------------------------------------------------------------------------------
# Shapes
# --------------------------------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def nm(value):
    return int(round(snap(value) * 1000))


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cuts(cell, name, box, size, space, inset=0.0):
    """Centred array of square cuts inside box shrunk by inset; returns the array's extent."""
    x1, y1, x2, y2 = grow(box, -inset)
    pitch = size + space
    nx = max(1, int(math.floor((x2 - x1 + space) / pitch + 1e-6)))
    ny = max(1, int(math.floor((y2 - y1 + space) / pitch + 1e-6)))
    x0 = snap((x1 + x2 - (nx * pitch - space)) / 2)
    y0 = snap((y1 + y2 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return (x0, y0, snap(x0 + nx * pitch - space), snap(y0 + ny * pitch - space))


def padded(box, around, area, width, vertical=False):
    """box grown by around, then stretched until it meets the area rule (along y if vertical)."""
    x1, y1, x2, y2 = grow(box, around)
    # On the grid before comparing, so that a square pad is never taken as wider than tall.
    w, h = snap(max(x2 - x1, width)), snap(max(y2 - y1, width))
    if w * h < area + 1e-4:
        if (w > h or (w == h and not vertical)) and not (vertical and w <= h):
            w = snap(area / h + 0.01)
        else:
            h = snap(area / w + 0.01)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    return (snap(cx - w / 2), snap(cy - h / 2), snap(cx + w / 2), snap(cy + h / 2))


# --------------------------------------------------------------------------------------------------
# Wires, vias, labels
# --------------------------------------------------------------------------------------------------

def wire(cell, name, x1, y1, x2, y2, width):
    """Straight wire from (x1, y1) to (x2, y2), squared off width/2 past each end."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return rect(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if abs(x1 - x2) < 1e-9:
        return rect(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError("wires run horizontally or vertically")


def path(cell, name, points, width):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        wire(cell, name, x1, y1, x2, y2, width)


def via(cell, x, y, bottom, top, nx=1, ny=1, vertical=False):
    """Stack of cut arrays from metal bottom up to metal top, centred on (x, y); returns {metal: pad}.

    Pads that must grow to meet an area rule grow along x, or along y when vertical is set.
    """
    pads = {}
    for lower, upper in zip(METALS[METALS.index(bottom):METALS.index(top)], METALS[METALS.index(bottom) + 1:METALS.index(top) + 1]):
        name, size, space, below, above, area_below, area_above = VIAS[(lower, upper)]
        width, height = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        array = (snap(x - width / 2), snap(y - height / 2), snap(x - width / 2 + width), snap(y - height / 2 + height))
        cuts(cell, name, array, size, space)
        for metal, around, area in ((lower, below, area_below), (upper, above, area_above)):
            pad = padded(array, around, area, MIN_WIDTH[metal], vertical)
            if metal == "li":
                pad = padded(array, 0.0, area, MIN_WIDTH[metal], vertical)
                pad = (pad[0], min(pad[1], array[1] - 0.08), pad[2], max(pad[3], array[3] + 0.08))
            if metal in pads:
                pad = (min(pad[0], pads[metal][0]), min(pad[1], pads[metal][1]), max(pad[2], pads[metal][2]), max(pad[3], pads[metal][3]))
            pads[metal] = rect(cell, metal, *pad)
    return pads


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[metal])).insert(db.Text(text, nm(x), nm(y)))


# --------------------------------------------------------------------------------------------------
# MOS transistors
# --------------------------------------------------------------------------------------------------

@dataclass
class Mos:
    kind: str
    x: float
    y: float
    w: float
    l: float
    fingers: int
    strips: list = field(default_factory=list)     # x centre of each source/drain strip
    gates: list = field(default_factory=list)      # x centre of each gate
    pads: dict = field(default_factory=dict)       # finger -> (x, y) of its met1 gate pad
    bars: dict = field(default_factory=dict)       # side -> met1 box of a gate bar
    strip_metal: tuple = (0.0, 0.0)                # y extent of the met1 on every strip
    box: tuple = (0.0, 0.0, 0.0, 0.0)              # diffusion

    @property
    def top(self):
        return self.y + self.w

    def contact_y(self, side):
        """y centre of the poly contacts on the given side."""
        offset = GATE_CONTACT + CONTACT / 2
        return snap(self.top + offset) if side == "top" else snap(self.y - offset)


def mos(cell, kind, x, y, w, l, fingers=1, bar=None, bar_fingers=None, pads=None, well=True):
    """Multi-finger MOS with shared diffusion, diffusion's lower left at (x, y).

    bar ('top' or 'bottom') joins the gates of bar_fingers (default all) with a contacted poly bar.
    pads maps a finger to 'top' or 'bottom' for a contact on that gate alone (l of 0.27 or more).
    """
    polarity, low_vt = MOS_KINDS[kind]
    device = Mos(kind, x, y, w, l, fingers)
    width = fingers * l + (fingers + 1) * SD_WIDTH
    device.box = rect(cell, "diff", x, y, x + width, y + w)

    # implants and well
    rect(cell, "nsdm" if polarity == "n" else "psdm", *grow(device.box, IMPLANT))
    if low_vt:
        rect(cell, "lvtn", *grow(device.box, LVTN_AROUND))
    if polarity == "p" and well:
        rect(cell, "nwell", *grow(device.box, NWELL_AROUND))

    # gates
    for i in range(fingers):
        gx = x + SD_WIDTH + i * (l + SD_WIDTH)
        rect(cell, "poly", gx, y - ENDCAP, gx + l, y + w + ENDCAP)
        device.gates.append(snap(gx + l / 2))

    # source and drain strips
    count = max(1, int(math.floor((w - 2 * SD_INSET + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6)))
    span = count * CONTACT + (count - 1) * CONTACT_SPACE
    cy0 = snap(y + (w - span) / 2)
    mcount = max(1, int(math.floor((span + MCON_SPACE) / (CONTACT + MCON_SPACE) + 1e-6)))
    mspan = mcount * CONTACT + (mcount - 1) * MCON_SPACE
    my0 = snap(y + (w - mspan) / 2)
    low, high = my0 - 0.06, my0 + mspan + 0.06
    if (high - low) * SD_METAL < M1_MIN_AREA + 1e-4:
        grow_by = (M1_MIN_AREA / SD_METAL - (high - low)) / 2 + 0.01
        low, high = low - grow_by, high + grow_by
    device.strip_metal = (snap(low), snap(high))
    for i in range(fingers + 1):
        sx = x + i * (l + SD_WIDTH)
        cx = snap(sx + SD_WIDTH / 2)
        device.strips.append(cx)
        for j in range(count):
            rect(cell, "licon", cx - CONTACT / 2, cy0 + j * 0.34, cx + CONTACT / 2, cy0 + j * 0.34 + CONTACT)
        rect(cell, "li", cx - CONTACT / 2, cy0 - LI_END, cx + CONTACT / 2, cy0 + span + LI_END)
        for j in range(mcount):
            rect(cell, "mcon", cx - CONTACT / 2, my0 + j * 0.36, cx + CONTACT / 2, my0 + j * 0.36 + CONTACT)
        rect(cell, "met1", cx - SD_METAL / 2, device.strip_metal[0], cx + SD_METAL / 2, device.strip_metal[1])

    # gate bar
    if bar:
        chosen = list(bar_fingers) if bar_fingers is not None else list(range(fingers))
        cy = device.contact_y(bar)
        first, last = device.gates[chosen[0]], device.gates[chosen[-1]]
        x1, x2 = first - CONTACT / 2, last + CONTACT / 2
        for i in chosen:
            gx = x + SD_WIDTH + i * (l + SD_WIDTH)
            if bar == "top":
                rect(cell, "poly", gx, y + w, gx + l, cy)
            else:
                rect(cell, "poly", gx, cy, gx + l, y)
            gc = device.gates[i]
            rect(cell, "licon", gc - CONTACT / 2, cy - CONTACT / 2, gc + CONTACT / 2, cy + CONTACT / 2)
            rect(cell, "mcon", gc - CONTACT / 2, cy - CONTACT / 2, gc + CONTACT / 2, cy + CONTACT / 2)
        left = min(x1, x + SD_WIDTH + chosen[0] * (l + SD_WIDTH))
        right = max(x2, x + SD_WIDTH + chosen[-1] * (l + SD_WIDTH) + l)
        rect(cell, "poly", min(left, x1 - POLY_AROUND), cy - CONTACT / 2 - POLY_AROUND,
             max(right, x2 + POLY_AROUND), cy + CONTACT / 2 + POLY_AROUND)
        rect(cell, "npc", x1 - NPC_AROUND, cy - CONTACT / 2 - NPC_AROUND, x2 + NPC_AROUND, cy + CONTACT / 2 + NPC_AROUND)
        rect(cell, "li", x1 - LI_END, cy - CONTACT / 2, x2 + LI_END, cy + CONTACT / 2)
        device.bars[bar] = rect(cell, "met1", x1 - 0.06, cy - CONTACT / 2 - 0.06, x2 + 0.06, cy + CONTACT / 2 + 0.06)

    # single gate contacts
    for i, side in (pads or {}).items():
        if l < CONTACT + 2 * 0.05:
            raise ValueError("a gate shorter than 0.27 um needs a bar")
        gx, gc = x + SD_WIDTH + i * (l + SD_WIDTH), device.gates[i]
        cy = device.contact_y(side)
        end = cy + CONTACT / 2 + POLY_AROUND if side == "top" else cy - CONTACT / 2 - POLY_AROUND
        rect(cell, "poly", gx, y + w / 2, gx + l, end)
        rect(cell, "licon", gc - CONTACT / 2, cy - CONTACT / 2, gc + CONTACT / 2, cy + CONTACT / 2)
        rect(cell, "npc", gc - CONTACT / 2 - NPC_AROUND, cy - CONTACT / 2 - NPC_AROUND,
             gc + CONTACT / 2 + NPC_AROUND, cy + CONTACT / 2 + NPC_AROUND)
        half_li = min(l, 0.25) / 2
        rect(cell, "li", gc - half_li, cy - CONTACT / 2 - LI_END, gc + half_li, cy + CONTACT / 2 + LI_END)
        rect(cell, "mcon", gc - CONTACT / 2, cy - CONTACT / 2, gc + CONTACT / 2, cy + CONTACT / 2)
        rect(cell, "met1", gc - 0.145, cy - 0.145, gc + 0.145, cy + 0.145)
        device.pads[i] = (gc, snap(cy))

    return device


def gate_bar(cell, device, fingers, side):
    """Contacted poly bar over a run of adjacent fingers; returns its met1."""
    cy = device.contact_y(side)
    l = device.l
    lefts = [snap(device.gates[i] - l / 2) for i in fingers]
    for gx in lefts:
        if side == "top":
            rect(cell, "poly", gx, device.top, gx + l, cy)
        else:
            rect(cell, "poly", gx, cy, gx + l, device.y)
    for i in fingers:
        gc = device.gates[i]
        rect(cell, "licon", gc - CONTACT / 2, cy - CONTACT / 2, gc + CONTACT / 2, cy + CONTACT / 2)
        rect(cell, "mcon", gc - CONTACT / 2, cy - CONTACT / 2, gc + CONTACT / 2, cy + CONTACT / 2)
    x1 = device.gates[fingers[0]] - CONTACT / 2
    x2 = device.gates[fingers[-1]] + CONTACT / 2
    rect(cell, "poly", min(lefts[0], x1 - POLY_AROUND), cy - CONTACT / 2 - POLY_AROUND,
         max(lefts[-1] + l, x2 + POLY_AROUND), cy + CONTACT / 2 + POLY_AROUND)
    rect(cell, "npc", x1 - NPC_AROUND, cy - CONTACT / 2 - NPC_AROUND, x2 + NPC_AROUND, cy + CONTACT / 2 + NPC_AROUND)
    rect(cell, "li", x1 - LI_END, cy - CONTACT / 2, x2 + LI_END, cy + CONTACT / 2)
    return rect(cell, "met1", x1 - 0.06, cy - CONTACT / 2 - 0.06, x2 + 0.06, cy + CONTACT / 2 + 0.06)


def tie_gate(cell, device, finger, strip):
    """Ties one gate to a source/drain strip through li alone, so met1 can pass over it."""
    gate, cy = device.gates[finger], device.contact_y("top")
    half = device.l / 2
    rect(cell, "poly", gate - half, device.top, gate + half, cy + CONTACT / 2 + POLY_AROUND)
    rect(cell, "licon", gate - CONTACT / 2, cy - CONTACT / 2, gate + CONTACT / 2, cy + CONTACT / 2)
    rect(cell, "npc", gate - CONTACT / 2 - NPC_AROUND, cy - CONTACT / 2 - NPC_AROUND,
         gate + CONTACT / 2 + NPC_AROUND, cy + CONTACT / 2 + NPC_AROUND)
    sx = device.strips[strip]
    rect(cell, "li", min(gate, sx) - CONTACT / 2 - LI_END, cy - CONTACT / 2,
         max(gate, sx) + CONTACT / 2 + LI_END, cy + CONTACT / 2)
    rect(cell, "li", sx - CONTACT / 2, device.top - 0.2, sx + CONTACT / 2, cy + CONTACT / 2)


# --------------------------------------------------------------------------------------------------
# Taps
# --------------------------------------------------------------------------------------------------

def tap(cell, polarity, x1, y1, x2, y2, well=True):
    """Substrate ('p') or well ('n') tap with contacts, li and met1; returns its met1 box.

    The tap is at least 0.41 um across its short side, so that each licon sits 0.12 um inside it.
    """
    box = rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if polarity == "p" else "nsdm", *grow(box, IMPLANT))
    if polarity == "n" and well:
        rect(cell, "nwell", *grow(box, NWELL_AROUND))
    array = cuts(cell, "licon", box, CONTACT, CONTACT_SPACE, TAP_INSET)
    if array[2] - array[0] < array[3] - array[1]:
        rect(cell, "li", *grow(array, 0.0, LI_END))
    else:
        rect(cell, "li", *grow(array, LI_END, 0.0))
    mcons = cuts(cell, "mcon", array, CONTACT, MCON_SPACE)
    return rect(cell, "met1", *padded(mcons, 0.06, M1_MIN_AREA, 0.14))


# --------------------------------------------------------------------------------------------------
# Precision poly resistor
# --------------------------------------------------------------------------------------------------

@dataclass
class Resistor:
    x: float
    y: float
    length: float
    heads: dict = field(default_factory=dict)      # 'bottom' / 'top' -> met1 box

    @property
    def box(self):
        return (self.x, self.y, self.x + RES_WIDTH, self.y + self.length + 2 * RES_HEAD)


def res_high_po(cell, x, y, length):
    """Vertical res_high_po, w = 1.41, poly's lower left at (x, y).

    Draws poly, marker, contacts and head metal. The implants (rpm, psdm, npc) are drawn once
    around a whole array by res_implants, because separate ones would break their spacing rules.
    """
    unit = Resistor(x, y, length)
    top = y + length + 2 * RES_HEAD
    rect(cell, "poly", x, y, x + RES_WIDTH, top)
    rect(cell, "polyres", x, y + RES_HEAD, x + RES_WIDTH, y + RES_HEAD + length)
    pair = 2 * RES_SLOT[0] + RES_SLOT_SPACE
    for side, base in (("bottom", y), ("top", top - RES_HEAD)):
        for k in range(2):
            sx = x + (RES_WIDTH - pair) / 2 + k * (RES_SLOT[0] + RES_SLOT_SPACE)
            rect(cell, "licon", sx, base + 0.08, sx + RES_SLOT[0], base + 0.08 + RES_SLOT[1])
        inset = (RES_WIDTH - pair) / 2 - LI_END
        li = rect(cell, "li", x + inset, base, x + RES_WIDTH - inset, base + RES_HEAD)
        array = cuts(cell, "mcon", li, CONTACT, MCON_SPACE)
        unit.heads[side] = rect(cell, "met1", *grow(array, 0.06))
    return unit


def res_implants(cell, box):
    """rpm, psdm and npc over every resistor poly inside box (the poly's extent)."""
    rect(cell, "rpm", *grow(box, RES_RPM))
    rect(cell, "psdm", *grow(box, IMPLANT))
    rect(cell, "npc", *grow(box, RES_NPC))


# --------------------------------------------------------------------------------------------------
# MIM capacitor
# --------------------------------------------------------------------------------------------------

@dataclass
class Capacitor:
    capm: tuple
    bottom: tuple        # met3 plate
    top: tuple           # met4 plate
    tab: tuple           # met3 below capm, for via2 from below


def cap_mim_m3_1(cell, x, y, w, l, via2_rows=True):
    """cap_mim_m3_1 with capm's lower left at (x, y); via3 fills capm, via2 lines the tab below it."""
    capm = rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - CAP_METAL3, y - CAP_TAB, x + w + CAP_METAL3, y + l + CAP_METAL3)
    cuts(cell, "via3", capm, 0.2, 0.4, CAP_VIA3_IN)
    top = rect(cell, "met4", *capm)
    tab = (bottom[0], bottom[1], bottom[2], snap(y - CAP_VIA2_GAP))
    return Capacitor(capm, bottom, top, tab)
