# ==================================================================================================
# sampler.py  Input, crossed and common-mode gates with phase logic
# ==================================================================================================

from devices import label, mos, rect, snap, tap, via, wire

# --------------------------------------------------------------------------------------------------
# Floorplan (um, mirror axis at x = 0)
# --------------------------------------------------------------------------------------------------

EDGE          = 13.8     # outer PMOS, its well and tap inside the edge
TOP           = 29.8
RAIL          = 1.0

# Input buses and phase inputs below the gate rows, so the phases pass no ap/an route
BUS           = {"vcm": 1.45, "inp": 2.05, "inn": 2.65}
PHASE_IN      = {"phi1": 3.25, "phi2": 3.85, "chop": 4.45}
PHASE_RISER   = {"phi1": 0.0, "phi2": -2.6, "chop": 2.6}
INPUT_PIN     = {"inp": -4.0, "inn": 4.0, "vcm": 0.0}
PIN_JUMP_Y    = 0.6
SHIELD_Y      = 5.0      # vss line between the phase inputs and the left NMOS drains
SHIELD_X      = 12.9
OUTPUT_PIN    = 3.0

# NMOS row, top edges aligned so that every gate bar faces the phase tracks
NMOS_TOP      = 13.1
NMOS_W        = 8.0      # one finger, in the schematic's model bin (w of 7 um or more)
N_IN_Y        = 7.6
N_OUT_Y       = 10.6

# Gated phase tracks between the rows: NMOS phases low, logic locals, PMOS phases high
TRACK         = {"phi1": 14.1, "phi2x": 14.7, "phi2s": 15.3,
                 "phi2": 15.9, "chop": 16.5, "chopb": 17.1,
                 "phi2sb": 17.7, "phi2xb": 18.3, "phi1b": 18.9}

# PMOS row
PMOS_Y        = 19.8
PMOS_W        = 8.0      # three fingers of 8 make 24, in the schematic's model bin
PMOS_FINGERS  = 3
P_IN_Y        = 21.3
P_OUT_Y       = 26.3
OUT_BUS_Y     = 28.3

# Gate columns, from the axis outward; each is a transmission gate onto ap (left) or an (right)
# The first column clears the logic by the lvtn spacing; the pitch leaves 0.5 um between risers.
COLUMN_X      = {"common": 6.6, "straight": 9.4, "crossed": 12.2}
PHASES        = {"common": ("phi1", "phi1b"), "straight": ("phi2s", "phi2sb"),
                 "crossed": ("phi2x", "phi2xb")}
INPUTS        = {-1: {"common": "vcm", "straight": "inp", "crossed": "inn"},
                 1:  {"common": "vcm", "straight": "inn", "crossed": "inp"}}
# Risers over the end PMOS strips. ap/an rise on the far side from the logic, so that the logic's
# own risers, which differ left and right, lie beside input risers only.
IN_U          = -0.96
OUT_U         = 0.96

# Logic columns: x, NMOS width, gate, NMOS strips (left, right), PMOS strips (left, right)
LOGIC = (
    (-4.55, 1.0, "phi2sb", ("vss", "phi2s"),    ("vdd", "phi2s")),
    (-3.25, 2.0, "chopb",  ("vss", "mid_s"),    ("vdd", "phi2sb")),
    (-1.95, 2.0, "phi2",   ("mid_s", "phi2sb"), ("vdd", "phi2sb")),
    (-0.65, 1.0, "chop",   ("chopb", "vss"),    ("chopb", "vdd")),
    (0.65,  1.0, "phi1",   ("vss", "phi1b"),    ("vdd", "phi1b")),
    (1.95,  2.0, "phi2",   ("phi2xb", "mid_x"), ("phi2xb", "vdd")),
    (3.25,  2.0, "chop",   ("mid_x", "vss"),    ("phi2xb", "vdd")),
    (4.55,  1.0, "phi2xb", ("phi2x", "vss"),    ("phi2x", "vdd")),
)
LOGIC_P_W     = 3.0      # every logic PMOS of the schematic
LOGIC_N_PIN   = 12.6     # via stacks on the logic drains
LOGIC_P_PIN   = 20.5
MID_STRAP_Y   = 11.6

LINE          = 0.3      # met2
VERTICAL      = 0.4      # met3
GATE_LINE     = 0.3      # met1


def width_of(fingers, length):
    return fingers * length + (fingers + 1) * 0.29


def centred(cell, kind, xc, y, w, l, fingers=1, **options):
    return mos(cell, kind, snap(xc - width_of(fingers, l) / 2), y, w, l, fingers, well=False, **options)


def hline(cell, metal, x1, x2, y, width=LINE):
    wire(cell, metal, min(x1, x2), y, max(x1, x2), y, width)


def vline(cell, metal, x, y1, y2, width=VERTICAL):
    wire(cell, metal, x, min(y1, y2), x, max(y1, y2), width)


def riser(cell, x, y, bottom="met2"):
    via(cell, x, y, bottom, "met3", vertical=True)


def bar_y(device, side):
    box = device.bars[side]
    return snap((box[1] + box[3]) / 2)


def strip_to(cell, device, index, y):
    x = device.strips[index]
    low, high = device.strip_metal
    rect(cell, "met1", x - 0.13, min(low, y), x + 0.13, max(high, y))


# --------------------------------------------------------------------------------------------------
# Transmission gates
# --------------------------------------------------------------------------------------------------

def draw_gate(cell, sign, name):
    xc = sign * COLUMN_X[name]
    on, onb = PHASES[name]
    source = INPUTS[sign][name]

    def at(u):
        return snap(xc + sign * u)

    nmos = centred(cell, "nfet_01v8_lvt", xc, NMOS_TOP - NMOS_W, NMOS_W, 0.15, bar="top")
    pmos = centred(cell, "pfet_01v8_lvt", xc, PMOS_Y, PMOS_W, 0.35, PMOS_FINGERS, bar="bottom")

    # gate bars onto their phase tracks
    vline(cell, "met1", xc, bar_y(nmos, "top"), TRACK[on], GATE_LINE)
    via(cell, xc, TRACK[on], "met1", "met2")
    vline(cell, "met1", xc, bar_y(pmos, "bottom"), TRACK[onb], GATE_LINE)
    via(cell, xc, TRACK[onb], "met1", "met2")

    # NMOS: inner strip to the input riser, outer strip to the output riser
    inner, outer = at(-0.22), at(0.22)
    hline(cell, "met2", inner, at(IN_U), N_IN_Y)
    via(cell, inner, N_IN_Y, "met1", "met2")
    riser(cell, at(IN_U), N_IN_Y)
    hline(cell, "met2", outer, at(OUT_U), N_OUT_Y)
    via(cell, outer, N_OUT_Y, "met1", "met2")
    riser(cell, at(OUT_U), N_OUT_Y)

    # PMOS: strips alternate input and output from the inner end
    hline(cell, "met2", at(IN_U), at(0.32), P_IN_Y)
    via(cell, at(0.32), P_IN_Y, "met1", "met2")
    riser(cell, at(IN_U), P_IN_Y, "met1")
    hline(cell, "met2", at(-0.32), at(OUT_U), P_OUT_Y)
    via(cell, at(-0.32), P_OUT_Y, "met1", "met2")
    riser(cell, at(OUT_U), P_OUT_Y, "met1")

    # input riser down to its bus, output riser up to the output bus
    vline(cell, "met3", at(IN_U), BUS[source], P_IN_Y)
    riser(cell, at(IN_U), BUS[source])
    vline(cell, "met3", at(OUT_U), N_OUT_Y, OUT_BUS_Y)
    riser(cell, at(OUT_U), OUT_BUS_Y)
    return nmos, pmos


# --------------------------------------------------------------------------------------------------
# Phase logic on the axis
# --------------------------------------------------------------------------------------------------

def draw_logic(cell):
    series, users = {}, {}
    for x, wn, gate, n_roles, p_roles in LOGIC:
        n = centred(cell, "nfet_01v8", x, NMOS_TOP - wn, wn, 0.15, bar="top")
        p = centred(cell, "pfet_01v8", x, PMOS_Y, LOGIC_P_W, 0.15, bar="bottom")
        vline(cell, "met1", x, bar_y(n, "top"), bar_y(p, "bottom"), GATE_LINE)
        via(cell, x, TRACK[gate], "met1", "met2")
        users.setdefault(gate, []).append(x)

        for device, roles, pin in ((n, n_roles, LOGIC_N_PIN), (p, p_roles, LOGIC_P_PIN)):
            for index, role in enumerate(roles):
                sx = device.strips[index]
                if role == "vss":
                    strip_to(cell, device, index, RAIL / 2)
                elif role == "vdd":
                    strip_to(cell, device, index, TOP - RAIL / 2)
                elif role in TRACK:
                    riser(cell, sx, pin, "met1")
                    vline(cell, "met3", sx, pin, TRACK[role])
                    riser(cell, sx, TRACK[role])
                    users.setdefault(role, []).append(sx)
                else:
                    series.setdefault(role, []).append(sx)

    # series node of each NAND
    for xs in series.values():
        rect(cell, "met1", min(xs) - 0.13, MID_STRAP_Y - 0.13, max(xs) + 0.13, MID_STRAP_Y + 0.13)

    # local tracks between the logic columns
    for name, x in PHASE_RISER.items():
        users.setdefault(name, []).append(x)
    for name in ("phi2", "chop", "chopb"):
        hline(cell, "met2", min(users[name]), max(users[name]), TRACK[name])

    # phase inputs from the left edge, up to the tracks
    for name, y in PHASE_IN.items():
        x = PHASE_RISER[name]
        hline(cell, "met2", -EDGE + LINE / 2, x, y)
        riser(cell, x, y)
        vline(cell, "met3", x, y, TRACK[name])
        riser(cell, x, TRACK[name])
        label(cell, "met2", name, -EDGE + 0.1, y)

    # vss shield across the whole width, held by the logic's vss drops
    hline(cell, "met2", -SHIELD_X, SHIELD_X, SHIELD_Y)
    for x, _, _, n_roles, _ in LOGIC:
        for offset, role in zip((-0.22, 0.22), n_roles):
            if role == "vss":
                via(cell, snap(x + offset), SHIELD_Y, "met1", "met2")


# --------------------------------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------------------------------

def draw(cell):
    # rails and taps
    rect(cell, "met1", -EDGE, 0.0, EDGE, RAIL)
    rect(cell, "met1", -EDGE, TOP - RAIL, EDGE, TOP)
    tap(cell, "p", -EDGE + 0.6, 0.295, EDGE - 0.6, 0.705)
    tap(cell, "n", -EDGE + 0.6, TOP - 0.705, EDGE - 0.6, TOP - 0.295, well=False)
    label(cell, "met1", "vss", -EDGE + 0.1, RAIL / 2)
    label(cell, "met1", "vdd", -EDGE + 0.1, TOP - RAIL / 2)

    for sign in (-1, 1):
        for name in COLUMN_X:
            draw_gate(cell, sign, name)
    draw_logic(cell)

    # gated phase tracks, each spanning its columns on both sides alike
    for name, column in (("phi1", "common"), ("phi2s", "straight"), ("phi2x", "crossed")):
        hline(cell, "met2", -COLUMN_X[column], COLUMN_X[column], TRACK[name])
    for name, column in (("phi1b", "common"), ("phi2sb", "straight"), ("phi2xb", "crossed")):
        hline(cell, "met2", -COLUMN_X[column], COLUMN_X[column], TRACK[name])

    # input buses; the mirror swaps inp and inn, so both buses span the same width
    for name in BUS:
        xs = [sign * (COLUMN_X[column] + IN_U) for sign in (-1, 1)
              for column, source in INPUTS[sign].items() if source == name]
        hline(cell, "met2", min(xs), max(xs), BUS[name])

    # input pins; inp and inn jump the lower buses on met3
    for name, x in INPUT_PIN.items():
        if name == "vcm":
            vline(cell, "met2", x, LINE / 2, BUS[name], LINE)
        else:
            vline(cell, "met2", x, LINE / 2, PIN_JUMP_Y, LINE)
            riser(cell, x, PIN_JUMP_Y)
            vline(cell, "met3", x, PIN_JUMP_Y, BUS[name])
            riser(cell, x, BUS[name])
        label(cell, "met2", name, x, 0.1)

    # output buses and pins
    for sign, name in ((-1, "ap"), (1, "an")):
        outer = sign * (COLUMN_X["crossed"] + OUT_U)
        hline(cell, "met2", outer, sign * OUTPUT_PIN, OUT_BUS_Y)
        riser(cell, sign * OUTPUT_PIN, OUT_BUS_Y)
        vline(cell, "met3", sign * OUTPUT_PIN, OUT_BUS_Y, TOP - VERTICAL / 2)
        label(cell, "met3", name, sign * OUTPUT_PIN, TOP - 0.1)

    # One implant and one threshold layer a row, because the gaps between devices are below the
    # 0.38 um spacing rules.
    n_edge = COLUMN_X["crossed"] + width_of(1, 0.15) / 2 + 0.125
    p_half = width_of(PMOS_FINGERS, 0.35) / 2
    p_edge = COLUMN_X["crossed"] + p_half
    rect(cell, "nsdm", -n_edge, NMOS_TOP - NMOS_W - 0.125, n_edge, NMOS_TOP + 0.125)
    rect(cell, "psdm", -p_edge - 0.125, PMOS_Y - 0.125, p_edge + 0.125, PMOS_Y + PMOS_W + 0.125)
    for sign in (-1, 1):
        inner = COLUMN_X["common"] - p_half - 0.18
        rect(cell, "lvtn", sign * inner, PMOS_Y - 0.18, sign * (p_edge + 0.18), PMOS_Y + PMOS_W + 0.18)
    rect(cell, "nwell", -EDGE + 0.2, PMOS_Y - 0.3, EDGE - 0.2, TOP)

    pins = {name: ("met2", -EDGE + 0.2, y) for name, y in PHASE_IN.items()}
    pins.update({name: ("met2", x, 0.1) for name, x in INPUT_PIN.items()})
    pins.update({"ap": ("met3", -OUTPUT_PIN, TOP - VERTICAL / 2), "an": ("met3", OUTPUT_PIN, TOP - VERTICAL / 2)})
    return {"edge": (-EDGE, EDGE), "rails": {"vss": (0.0, RAIL), "vdd": (TOP - RAIL, TOP)}, "pins": pins}
