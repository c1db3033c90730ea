# ==================================================================================================
# bias.py  Layout of the constant-gm bias centaz_bias
# ==================================================================================================

import klayout.db as db

from devices import (CONTACT, LI_END, MCON_SPACE, RES_HEAD, RES_SLOT, RES_WIDTH, SD_WIDTH, Resistor,
                     cap_mim_m3_1, cuts, grow, label, mos, nm, rect, res_high_po, res_implants, snap, tap,
                     tie_gate, via, wire)

# --------------------------------------------------------------------------------------------------
# Floorplan (um, axis at x = 0)
# --------------------------------------------------------------------------------------------------

LEFT          = -50.0    # the vrefl column, left of the original core
CORE_LEFT     = -16.8
RIGHT         = 17.8
TOP           = 41.0
RAIL          = 1.0

CAP_X         = -16.2    # capm's lower left
CAP_Y         = 1.9
CAP_SIDE      = 22.0
DECAP_W       = 20.0     # vref gate capacitors, two fingers under the MIM
DECAP_L       = 10.0
DECAP_Y       = 2.4
TAB_VIA_Y     = 24.25    # via2 row on the bottom plate's upper tab
TAB_STACKS    = (-12.6, -7.6, -2.6, 2.4)
TOP_PLATE_X   = -12.0    # met4 strap from the top plate down to nbias

RES_Y         = 1.4
RES_LENGTH    = 26.0     # one strip, so the extracted end resistance is the schematic's
RES_PITCH     = 2.2
RES_X         = 8.1      # centre of the left dummy strip

TAP_Y         = 24.9     # substrate tap row under the NMOS band, vss
TAP_END       = 6.6      # the tap row stops short of the resistor

NMOS_Y        = 25.8
UNIT_W        = 8.0      # one finger a unit, the schematic's model bin
UNIT_L        = 1.0
UNIT_PITCH    = 2.0      # 0.42 um between diffusions
CORE_ORDER    = "DBBABBD"
PBIAS_Y       = 26.8     # met2 buses over the NMOS band
NBIAS_Y       = 28.3
DEGEN_Y       = 30.3
VREF_Y        = PBIAS_Y  # vref pin line, left of the core

DIODE_X       = -15.8    # xmn3, two fingers of 7.5 um
DIODE_W       = 7.5
DIODE_L       = 2.0
HEAD_Y        = DEGEN_Y  # head bus, left of the core
HEAD_X        = -9.9     # xmn4
VREF_X        = -8.5     # vref riser between the diode and the core

START_Y       = 31.3     # xms1, xms2
KICK_X        = 13.9
SENSE_X       = 15.9
WAKE_Y        = 32.5
WAKE_X        = 17.335   # on the sense drain

PULLUP_X      = 15.8     # xms3, drawn upright; right edge of its diffusion
PULLUP_Y      = 1.6
PULLUP_TAP_X  = 16.15
VDD_RISER_Y   = 20.0

PMOS_Y        = 35.3
MIRROR_W      = 4.0      # xmp1 to xmp4 in units of 4 um: 2 + 2 + 3 + 1
MIRROR_L      = 2.0
MIRROR_PITCH  = 3.0
MIRROR_ORDER  = "DECABCBACD"  # xmp4 (E) at the end nearest the vrefl column
MIRROR_FIRST  = -5       # index of the first unit, pitch 3 from the axis
PREF_Y        = 36.3     # vref over the mirror
PNBIAS_Y      = 37.8     # nbias over the mirror
NBIAS_X       = 2.0      # nbias riser
PBIAS_X       = -2.0     # pbias riser

ARM_X         = -49.0    # left edge of the ratio arm's left dummy strip
ARM_Y         = RES_Y
ARM_WIDTH     = 0.35
ARM_LENGTH    = 25.0
ARM_PITCH     = 0.9      # 0.55 um between strips
ARM_STRIPS    = 14       # six above the gate, eight below
ARM_UPPER     = 6

LDECAP_X      = -33.2    # vrefl gate capacitors, two fingers
LDECAP_Y      = 2.4
LDECAP_W      = 28.0
LDECAP_L      = 7.2

REPLICA_Y     = 32.4     # twelve units of the latch pair's finger, a dummy at each end
REPLICA_X     = -48.0    # centre of the left dummy
REPLICA_W     = 4.0
REPLICA_L     = 1.0
REPLICA_UNITS = 12
REPLICA_PITCH = 2.0
REPLICA_TAP_Y = 31.5

VREFL_BUS_Y   = 35.5     # met2 over the replica drains and the mirror's vrefl unit
VREFL_Y       = 25.3     # vrefl pin line, below vref

LINE          = 0.3      # met2 buses
RISER         = 0.4      # met3


def hline(cell, metal, x1, x2, y, width=LINE):
    wire(cell, metal, min(x1, x2), y, max(x1, x2), y, width)


def vline(cell, metal, x, y1, y2, width=LINE):
    wire(cell, metal, x, min(y1, y2), x, max(y1, y2), width)


def strip_to(cell, device, index, y):
    """Stretch a strip's met1 to y."""
    x = device.strips[index]
    low, high = device.strip_metal
    rect(cell, "met1", x - 0.13, min(low, y), x + 0.13, max(high, y))


def unit(cell, kind, xc, y, w, l, **options):
    return mos(cell, kind, snap(xc - (l + 2 * SD_WIDTH) / 2), y, w, l, 1, **options)


# --------------------------------------------------------------------------------------------------
# MIM on nbias over the vref gate capacitors
# --------------------------------------------------------------------------------------------------

def draw_decoupling(cell):
    cap = cap_mim_m3_1(cell, CAP_X, CAP_Y, CAP_SIDE, CAP_SIDE)

    # bottom plate to the rail below and the tap row above
    tab_y = (cap.tab[1] + cap.tab[3]) / 2
    rect(cell, "met3", cap.bottom[0], cap.bottom[3], cap.bottom[2], TAB_VIA_Y + 0.25)
    for x in TAB_STACKS:
        via(cell, x, RAIL / 2, "met1", "met2")
        vline(cell, "met2", x, RAIL / 2, tab_y)
        via(cell, x, tab_y, "met2", "met3", nx=2)
        via(cell, x, TAP_Y + 0.205, "met1", "met2")
        vline(cell, "met2", x, TAB_VIA_Y, TAP_Y + 0.205)
        via(cell, x, TAB_VIA_Y, "met2", "met3", nx=2)

    # vref gate capacitors, every strip on vss
    width = 2 * DECAP_L + 3 * SD_WIDTH
    x0 = snap(CAP_X + (CAP_SIDE - width) / 2)
    decap = mos(cell, "nfet_01v8", x0, DECAP_Y, DECAP_W, DECAP_L, 2, bar="top")
    for index in range(3):
        strip_to(cell, decap, index, RAIL / 2)
    for x in (x0 - 0.68, x0 + width + 0.27):
        edge = tap(cell, "p", x, DECAP_Y, x + 0.41, DECAP_Y + DECAP_W)
        rect(cell, "met1", edge[0], RAIL / 2, edge[2], edge[3])

    bar = decap.bars["top"]
    bar_y = (bar[1] + bar[3]) / 2
    via(cell, VREF_X, bar_y, "met1", "met2")
    vline(cell, "met2", VREF_X, bar_y, VREF_Y)
    return cap


# --------------------------------------------------------------------------------------------------
# Resistor between dummy strips
# --------------------------------------------------------------------------------------------------

def draw_resistor(cell):
    strips = [res_high_po(cell, RES_X + k * RES_PITCH - RES_WIDTH / 2, RES_Y, RES_LENGTH) for k in range(3)]
    res_implants(cell, (strips[0].box[0], RES_Y, strips[-1].box[2], strips[0].box[3]))

    # vss at the rail, degen at the top; the dummies keep both heads on vss
    for k, strip in enumerate(strips):
        bottom, top = strip.heads["bottom"], strip.heads["top"]
        rect(cell, "met1", bottom[0], RAIL / 2, bottom[2], top[3] if k != 1 else bottom[3])
    top = strips[1].heads["top"]
    x = snap((top[0] + top[2]) / 2)
    via(cell, x, DEGEN_Y, "met1", "met2")
    return x


# --------------------------------------------------------------------------------------------------
# NMOS core, the vref diode and the start-up kick
# --------------------------------------------------------------------------------------------------

def draw_nmos(cell, degen_x):
    tap(cell, "p", CORE_LEFT + 0.5, TAP_Y, TAP_END, TAP_Y + 0.41)
    vss_y = TAP_Y + 0.205
    hline(cell, "met1", TAP_END - 0.5, SENSE_X + 0.145, vss_y, 0.41)

    # core row D B B A B B D, one diffusion a unit so every unit has the same edges
    reach = 3 * UNIT_PITCH + (UNIT_L + 2 * SD_WIDTH) / 2 + 0.125
    rect(cell, "nsdm", -reach, NMOS_Y - 0.125, reach, NMOS_Y + UNIT_W + 0.125)
    pads = []
    for position, role in enumerate(CORE_ORDER):
        index = position - 3
        xc = index * UNIT_PITCH
        if role == "D":
            dummy = unit(cell, "nfet_01v8", xc, NMOS_Y, UNIT_W, UNIT_L)
            tie_gate(cell, dummy, 0, 0 if index < 0 else 1)
            strip_to(cell, dummy, 0, vss_y)
            strip_to(cell, dummy, 1, vss_y)
            continue
        device = unit(cell, "nfet_01v8", xc, NMOS_Y, UNIT_W, UNIT_L, pads={0: "top"})
        pads.append(device.pads[0])
        if role == "A":
            strip_to(cell, device, 0, device.pads[0][1])
            via(cell, device.strips[0], NBIAS_Y, "met1", "met2")
            strip_to(cell, device, 1, vss_y)
        else:
            # drains on the outer strips, mirrored about the axis
            drain, source = (0, 1) if index < 0 else (1, 0)
            via(cell, device.strips[drain], PBIAS_Y, "met1", "met2")
            via(cell, device.strips[source], DEGEN_Y, "met1", "met2")
    gate_y = pads[0][1]
    hline(cell, "met1", pads[0][0] - 0.145, pads[-1][0] + 0.145, gate_y, 0.29)

    hline(cell, "met2", -2 * UNIT_PITCH + 0.645, degen_x, DEGEN_Y)
    hline(cell, "met2", -2 * UNIT_PITCH - 0.645, KICK_X + 1.435, PBIAS_Y)
    hline(cell, "met2", LEFT + 0.15, SENSE_X + 0.79, NBIAS_Y)
    label(cell, "met2", "nbias", LEFT + 0.1, NBIAS_Y)

    # vref diode xmn3 beside the triode device xmn4, joined by head on met2
    diode = mos(cell, "nfet_01v8", DIODE_X, NMOS_Y, DIODE_W, DIODE_L, 2, bar="top")
    head = unit(cell, "nfet_01v8", HEAD_X + 0.44, START_Y, 0.6, 0.3, pads={0: "top"})
    strip_to(cell, diode, 1, diode.contact_y("top"))
    via(cell, diode.strips[1], VREF_Y, "met1", "met2")
    strip_to(cell, head, 0, HEAD_Y)
    strip_to(cell, head, 1, vss_y)
    for x in (diode.strips[0], diode.strips[2], head.strips[0]):
        via(cell, x, HEAD_Y, "met1", "met2")
    hline(cell, "met2", diode.strips[0], head.strips[0], HEAD_Y)
    gate_x, gate_y = head.pads[0]
    bar = diode.bars["top"]
    bar_y = (bar[1] + bar[3]) / 2
    vline(cell, "met1", gate_x, gate_y, bar_y, 0.29)
    hline(cell, "met1", bar[0], gate_x + 0.145, bar_y, 0.29)
    hline(cell, "met2", LEFT + 0.15, VREF_X, VREF_Y)
    label(cell, "met2", "vref", LEFT + 0.1, VREF_Y)

    # start-up: xms2 senses nbias, xms1 kicks pbias into nbias while wake is high
    kick = mos(cell, "nfet_01v8", KICK_X, START_Y, 1.0, 1.0, 1, pads={0: "top"})
    sense = mos(cell, "nfet_01v8", SENSE_X, START_Y, 2.0, 1.0, 1, pads={0: "bottom"})
    # one implant over both, because their own would leave a gap under the 0.38 um rule
    rect(cell, "nsdm", KICK_X - 0.125, START_Y - 0.125, SENSE_X + 1.705, START_Y + 2.125)
    strip_to(cell, kick, 0, NBIAS_Y)
    via(cell, kick.strips[0], NBIAS_Y, "met1", "met2")
    strip_to(cell, kick, 1, PBIAS_Y)
    via(cell, kick.strips[1], PBIAS_Y, "met1", "met2")
    strip_to(cell, sense, 0, vss_y)
    x, y = sense.pads[0]
    via(cell, x, y, "met1", "met2")
    vline(cell, "met2", x, y, NBIAS_Y)

    x, y = kick.pads[0]
    via(cell, x, y, "met1", "met2")
    vline(cell, "met2", x, y, WAKE_Y)
    via(cell, sense.strips[1], WAKE_Y, "met1", "met2")
    hline(cell, "met2", x, WAKE_X, WAKE_Y)


# --------------------------------------------------------------------------------------------------
# Start-up pull-up xms3, upright beside the resistor
# --------------------------------------------------------------------------------------------------

def draw_pullup(cell):
    # mos draws gates upright only, so the device is drawn in a scratch cell, turned and flattened
    layout = cell.layout()
    part = layout.create_cell("pullup")
    device = mos(part, "pfet_01v8", 0.0, 0.0, 1.0, 20.0, 1, pads={0: "top"})
    turned = cell.insert(db.CellInstArray(part.cell_index(), db.Trans(db.Trans.R90, nm(PULLUP_X), nm(PULLUP_Y))))
    turned.flatten()
    layout.delete_cell(part.cell_index())

    # after the turn, strip 0 is the source at the bottom and the gate pad sits on the left
    source_y = snap(PULLUP_Y + device.strips[0])
    drain_y = snap(PULLUP_Y + device.strips[1])
    gate_x = snap(PULLUP_X - device.pads[0][1])
    metal = (snap(PULLUP_X - device.strip_metal[1]), snap(PULLUP_X - device.strip_metal[0]))

    # well tap and source, up to the vdd rail on met3
    rect(cell, "nwell", PULLUP_X - 1.18, PULLUP_Y - 0.18, PULLUP_TAP_X + 0.59, PULLUP_Y + 20.76)
    edge = tap(cell, "n", PULLUP_TAP_X, PULLUP_Y, PULLUP_TAP_X + 0.41, PULLUP_Y + 20.58, well=False)
    rect(cell, "met1", metal[0], source_y - 0.13, edge[2], source_y + 0.13)
    riser_x = snap((edge[0] + edge[2]) / 2)
    via(cell, riser_x, VDD_RISER_Y, "met1", "met3", vertical=True)
    via(cell, riser_x, TOP - RAIL / 2, "met1", "met3")
    vline(cell, "met3", riser_x, VDD_RISER_Y, TOP - RAIL / 2, RISER)

    # drain to wake
    via(cell, (metal[0] + metal[1]) / 2, drain_y, "met1", "met2")
    hline(cell, "met2", (metal[0] + metal[1]) / 2, WAKE_X, drain_y)
    vline(cell, "met2", WAKE_X, drain_y, WAKE_Y)

    # gate on vss from the rail
    rect(cell, "met1", gate_x - 0.145, RAIL / 2, gate_x + 0.145, PULLUP_Y + device.pads[0][0])


# --------------------------------------------------------------------------------------------------
# PMOS mirror D E C A B C B A C D
# --------------------------------------------------------------------------------------------------

def draw_mirror(cell):
    vdd_y = TOP - RAIL / 2
    half = (MIRROR_L + 2 * SD_WIDTH) / 2
    left = MIRROR_FIRST * MIRROR_PITCH - half
    right = (MIRROR_FIRST + len(MIRROR_ORDER) - 1) * MIRROR_PITCH + half
    rect(cell, "psdm", left - 0.125, PMOS_Y - 0.125, right + 0.125, PMOS_Y + MIRROR_W + 0.125)
    rect(cell, "lvtn", left - 0.18, PMOS_Y - 0.18, right + 0.18, PMOS_Y + MIRROR_W + 0.18)
    rect(cell, "nwell", left - 0.18, PMOS_Y - 0.6, right + 0.18, TOP)
    tap(cell, "n", left, TOP - 0.71, right, TOP - 0.3, well=False)

    pads = []
    for position, role in enumerate(MIRROR_ORDER):
        index = position + MIRROR_FIRST
        xc = index * MIRROR_PITCH
        if role == "D":
            dummy = unit(cell, "pfet_01v8_lvt", xc, PMOS_Y, MIRROR_W, MIRROR_L, well=False)
            tie_gate(cell, dummy, 0, 0 if index < 0 else 1)
            strip_to(cell, dummy, 0, vdd_y)
            strip_to(cell, dummy, 1, vdd_y)
            continue
        device = unit(cell, "pfet_01v8_lvt", xc, PMOS_Y, MIRROR_W, MIRROR_L, pads={0: "bottom"}, well=False)
        pads.append(device.pads[0])
        drain, source = (1, 0) if index < 0 else (0, 1)
        strip_to(cell, device, source, vdd_y)
        x = device.strips[drain]
        if role == "A":
            via(cell, x, PNBIAS_Y, "met1", "met2")
        elif role == "B":
            strip_to(cell, device, drain, device.pads[0][1])
        elif role == "C":
            via(cell, x, PREF_Y, "met1", "met2")
        else:
            via(cell, x, VREFL_BUS_Y, "met1", "met2")
            vrefl_x = x
    gate_y = pads[0][1]
    hline(cell, "met1", pads[0][0] - 0.145, pads[-1][0] + 0.145, gate_y, 0.29)

    hline(cell, "met2", -2 * MIRROR_PITCH + 1.145, 2 * MIRROR_PITCH - 1.145, PNBIAS_Y)
    hline(cell, "met2", VREF_X, 3 * MIRROR_PITCH - 1.145, PREF_Y)

    # risers from the NMOS band
    vline(cell, "met3", NBIAS_X, NBIAS_Y, PNBIAS_Y, RISER)
    via(cell, NBIAS_X, NBIAS_Y, "met2", "met3")
    via(cell, NBIAS_X, PNBIAS_Y, "met2", "met3")
    vline(cell, "met3", PBIAS_X, PBIAS_Y, gate_y, RISER)
    via(cell, PBIAS_X, PBIAS_Y, "met2", "met3")
    via(cell, PBIAS_X, gate_y, "met1", "met3")
    vline(cell, "met3", VREF_X, VREF_Y, PREF_Y, RISER)
    via(cell, VREF_X, VREF_Y, "met2", "met3")
    via(cell, VREF_X, PREF_Y, "met2", "met3")
    return vrefl_x


# --------------------------------------------------------------------------------------------------
# vrefl column: ratio arm, gate capacitors and the latch-pair replica
# --------------------------------------------------------------------------------------------------

def arm_strip(cell, x, y):
    """res_high_po of w = 0.35 with one contact slot in each head; poly's lower left at (x, y)."""
    strip = Resistor(x, y, ARM_LENGTH)
    top = y + ARM_LENGTH + 2 * RES_HEAD
    rect(cell, "poly", x, y, x + ARM_WIDTH, top)
    rect(cell, "polyres", x, y + RES_HEAD, x + ARM_WIDTH, y + RES_HEAD + ARM_LENGTH)
    slot_x = x + (ARM_WIDTH - RES_SLOT[0]) / 2
    for side, base in (("bottom", y), ("top", top - RES_HEAD)):
        rect(cell, "licon", slot_x, base + 0.08, slot_x + RES_SLOT[0], base + 0.08 + RES_SLOT[1])
        li = rect(cell, "li", slot_x - LI_END, base, slot_x + RES_SLOT[0] + LI_END, base + RES_HEAD)
        array = cuts(cell, "mcon", li, CONTACT, MCON_SPACE)
        strip.heads[side] = rect(cell, "met1", *grow(array, 0.06))
    return strip


def head_x(strip, side):
    head = strip.heads[side]
    return snap((head[0] + head[2]) / 2)


def head_y(strip, side):
    head = strip.heads[side]
    return snap((head[1] + head[3]) / 2)


def draw_arm(cell):
    strips = [arm_strip(cell, snap(ARM_X + k * ARM_PITCH), ARM_Y) for k in range(ARM_STRIPS + 2)]
    res_implants(cell, (ARM_X, ARM_Y, snap(ARM_X + (ARM_STRIPS + 1) * ARM_PITCH + ARM_WIDTH), snap(ARM_Y + ARM_LENGTH + 2 * RES_HEAD)))

    # dummies on vss end to end
    for strip in (strips[0], strips[-1]):
        bottom, top = strip.heads["bottom"], strip.heads["top"]
        rect(cell, "met1", bottom[0], RAIL / 2, bottom[2], top[3])

    # serpentine: odd strips join the next at the top, even strips at the bottom
    for k in range(1, ARM_STRIPS):
        side = "top" if k % 2 else "bottom"
        a, b = strips[k].heads[side], strips[k + 1].heads[side]
        rect(cell, "met1", a[0], max(a[1], b[1]), b[2], min(a[3], b[3]))

    # the last strip's free end on the rail
    bottom = strips[ARM_STRIPS].heads["bottom"]
    rect(cell, "met1", bottom[0], RAIL / 2, bottom[2], bottom[3])

    # vrefl at the first strip's free end, the replica gate between the two parts
    first = strips[1]
    gate_left, gate_right = strips[ARM_UPPER], strips[ARM_UPPER + 1]
    gate_x = snap((head_x(gate_left, "bottom") + head_x(gate_right, "bottom")) / 2)
    return (head_x(first, "bottom"), head_y(first, "bottom")), (gate_x, head_y(gate_left, "bottom"))


def draw_vrefl_decap(cell):
    width = 2 * LDECAP_L + 3 * SD_WIDTH
    decap = mos(cell, "nfet_01v8", LDECAP_X, LDECAP_Y, LDECAP_W, LDECAP_L, 2, bar="top")
    for index in range(3):
        strip_to(cell, decap, index, RAIL / 2)
    for x in (LDECAP_X - 0.68, LDECAP_X + width + 0.27):
        edge = tap(cell, "p", x, LDECAP_Y, x + 0.41, LDECAP_Y + LDECAP_W)
        rect(cell, "met1", edge[0], RAIL / 2, edge[2], edge[3])
    bar = decap.bars["top"]
    bar_x = snap((bar[0] + bar[2]) / 2)
    bar_y = snap((bar[1] + bar[3]) / 2)
    via(cell, bar_x, bar_y, "met1", "met2")
    vline(cell, "met2", bar_x, bar_y, VREFL_BUS_Y)


def draw_replica(cell):
    # substrate tap row under the units, joined to the rail down the column's left edge
    count = REPLICA_UNITS + 2
    reach = (REPLICA_L + 2 * SD_WIDTH) / 2 + 0.125
    x_last = REPLICA_X + (count - 1) * REPLICA_PITCH
    tap(cell, "p", REPLICA_X - reach, REPLICA_TAP_Y, x_last + reach, REPLICA_TAP_Y + 0.41)
    vss_y = REPLICA_TAP_Y + 0.205
    rect(cell, "met1", LEFT + 0.1, RAIL / 2, LEFT + 0.5, vss_y + 0.205)
    hline(cell, "met1", LEFT + 0.3, x_last, vss_y, 0.41)

    rect(cell, "nsdm", REPLICA_X - reach, REPLICA_Y - 0.125, x_last + reach, REPLICA_Y + REPLICA_W + 0.125)
    pads = []
    middle = (count - 1) / 2
    for index in range(count):
        xc = REPLICA_X + index * REPLICA_PITCH
        if index in (0, count - 1):
            dummy = unit(cell, "nfet_01v8", xc, REPLICA_Y, REPLICA_W, REPLICA_L)
            tie_gate(cell, dummy, 0, 0 if index == 0 else 1)
            strip_to(cell, dummy, 0, vss_y)
            strip_to(cell, dummy, 1, vss_y)
            continue
        device = unit(cell, "nfet_01v8", xc, REPLICA_Y, REPLICA_W, REPLICA_L, pads={0: "top"})
        pads.append(device.pads[0])
        # drains on the outer strips, mirrored about the row's middle
        drain, source = (0, 1) if index < middle else (1, 0)
        via(cell, device.strips[drain], VREFL_BUS_Y, "met1", "met2")
        strip_to(cell, device, source, vss_y)
    gate_y = pads[0][1]
    hline(cell, "met1", pads[0][0] - 0.145, pads[-1][0] + 0.145, gate_y, 0.29)
    return gate_y


def draw_column(cell, mirror_x):
    vrefl_end, gate_end = draw_arm(cell)
    draw_vrefl_decap(cell)
    gate_y = draw_replica(cell)

    # vrefl: the arm's free end up on met3 to the bus, which runs on to the mirror's unit
    x, y = vrefl_end
    via(cell, x, y, "met1", "met3")
    vline(cell, "met3", x, y, VREFL_BUS_Y, RISER)
    via(cell, x, VREFL_BUS_Y, "met2", "met3")
    via(cell, x, VREFL_Y, "met2", "met3")
    hline(cell, "met2", x, mirror_x, VREFL_BUS_Y)
    hline(cell, "met2", LEFT + 0.15, x, VREFL_Y)
    label(cell, "met2", "vrefl", LEFT + 0.1, VREFL_Y)

    # replica gate from the arm's tap on met3
    x, y = gate_end
    via(cell, x, y, "met1", "met3")
    vline(cell, "met3", x, y, gate_y, RISER)
    via(cell, x, gate_y, "met1", "met3")


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(cell):
    tap(cell, "p", LEFT + 0.5, 0.3, RIGHT - 0.5, 0.71)
    rect(cell, "met1", LEFT, 0.0, RIGHT, RAIL)
    rect(cell, "met1", LEFT, TOP - RAIL, RIGHT, TOP)
    label(cell, "met1", "vss", LEFT + 0.1, RAIL / 2)
    label(cell, "met1", "vdd", LEFT + 0.1, TOP - RAIL / 2)

    cap = draw_decoupling(cell)
    degen_x = draw_resistor(cell)
    draw_nmos(cell, degen_x)
    draw_pullup(cell)
    mirror_x = draw_mirror(cell)
    draw_column(cell, mirror_x)

    # nbias from the top plate, met4 kept to the MIM's own strap
    rect(cell, "met4", TOP_PLATE_X - 0.5, cap.capm[3] - 0.5, TOP_PLATE_X + 0.5, NBIAS_Y + 0.3)
    via(cell, TOP_PLATE_X, NBIAS_Y, "met2", "met4")

    return {
        "edge":  (LEFT, RIGHT),
        "rails": {"vss": (0.0, RAIL), "vdd": (TOP - RAIL, TOP)},
        "pins":  {
            "vss":   ("met1", LEFT, RAIL / 2),
            "vdd":   ("met1", LEFT, TOP - RAIL / 2),
            "vrefl": ("met2", LEFT, VREFL_Y),
            "vref":  ("met2", LEFT, VREF_Y),
            "nbias": ("met2", LEFT, NBIAS_Y),
        },
    }
