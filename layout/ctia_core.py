import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, NPC = (66, 20), (66, 44), (95, 20)
POLYRES, RPM = (66, 13), (86, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4, VIA4 = (71, 20), (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
LABEL = 5  # datatype of net labels on a metal

# METAL STACK
METALS = [LI, MET1, MET2, MET3, MET4, MET5]
CUTS = [  # cut above METALS[i]: layer, size, space, enclosure below, enclosure above
    (MCON, 0.17, 0.19, 0.0, 0.06),
    (VIA1, 0.15, 0.17, 0.085, 0.085),
    (VIA2, 0.2, 0.2, 0.085, 0.065),
    (VIA3, 0.2, 0.2, 0.09, 0.065),
    (VIA4, 0.8, 0.8, 0.19, 0.31),
]
MIN_AREA = {LI: 0.0561, MET1: 0.083, MET2: 0.0676, MET3: 0.24, MET4: 0.24, MET5: 4.0}

# DEVICE RULES
LICON_SIZE, LICON_PITCH = 0.17, 0.34
MCON_PITCH = 0.36
DIFF_ENCLOSURE = 0.06  # of a diffusion contact
IMPLANT_ENCLOSURE = 0.125
LVT_ENCLOSURE = 0.18
ENDCAP = 0.13
GATE_CONTACT = 0.4  # diffusion edge to the centre of the gate contacts
SPLIT_CONTACT = 0.8  # the same where two devices share a diffusion, so each gate bar keeps clear of the other's drains
MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}

# MIM AND POLY RESISTOR
PLATE_MARGIN = 0.2  # met3 beyond capm
PLATE_TAB = 0.5  # met3 below capm where a plate's vias land
TOP_INSET = 0.2  # met4 top plate inside capm
RES_SLOT = (0.19, 2.0)
RES_HEAD = RES_SLOT[1] + 0.08  # poly beyond the resistor body at each end


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(layer[0], LABEL)).insert(db.Text(text, nm(x), nm(y)))


def cut_row(count, pitch, centre):
    """Centres of count cuts at pitch, about centre."""
    start = snap(centre - (count - 1) * pitch / 2)
    return [start + i * pitch for i in range(count)]


def fits(length, size, pitch):
    return max(1, int((length - size) / pitch + 1e-6) + 1)


def pad_side(layer, span):
    return max(span, math.ceil(math.sqrt(MIN_AREA[layer]) * 100) / 100)


def via(canvas, x, y, lower, upper, columns=1, rows=1, landing=False):
    """A stack of cut arrays from METALS[lower] to METALS[upper] centred on (x, y), with a pad on every metal.

    landing: the top metal is a wider wire already, so its pad needs no minimum area."""
    for level in range(lower, upper):
        layer, size, space, below, above = CUTS[level]
        pitch = size + space
        xs, ys = cut_row(columns, pitch, x), cut_row(rows, pitch, y)
        for cx in xs:
            for cy in ys:
                canvas.rect(layer, cx, cy, size, size)
        width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
        for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
            if landing and metal == METALS[upper]:
                canvas.rect(metal, x, y, width + 2 * enclosure, height + 2 * enclosure)
            else:
                canvas.rect(metal, x, y, pad_side(metal, width + 2 * enclosure), pad_side(metal, height + 2 * enclosure))


# TRANSISTORS

@dataclass
class Mos:
    """Where a drawn transistor is: the x of its source and drain strips and of its gates, left to right."""

    strips: list
    gates: list
    gate_y: float  # centre of the gate contact row below
    top: float  # of the diffusion
    right: float
    upper_y: float  # centre of the gate contact row above


def contact_strip(canvas, x, y0, y1):
    """Diffusion contacts, li and met1 along x between y0 and y1 (the diffusion's extent)."""
    count = fits(y1 - y0 - 2 * DIFF_ENCLOSURE, LICON_SIZE, LICON_PITCH)
    centres = cut_row(count, LICON_PITCH, (y0 + y1) / 2)
    for cy in centres:
        canvas.rect(LICON, x, cy, LICON_SIZE, LICON_SIZE)
    li0, li1 = centres[0] - 0.185, centres[-1] + 0.185
    canvas.box(LI, x - 0.085, li0, x + 0.085, li1)
    mcons = cut_row(fits(li1 - li0, 0.17, MCON_PITCH), MCON_PITCH, (li0 + li1) / 2)
    for cy in mcons:
        canvas.rect(MCON, x, cy, 0.17, 0.17)
    m0, m1 = mcons[0] - 0.145, mcons[-1] + 0.145
    if m1 - m0 < 0.37:
        m0, m1 = (m0 + m1) / 2 - 0.185, (m0 + m1) / 2 + 0.185
    canvas.box(MET1, x - 0.115, m0, x + 0.115, m1)


def mos(canvas, x, y, model, w, l, nf=1, gap=0.055, above=()):
    """A transistor of total width w in nf fingers, diffusion's lower left at (x, y), gates contacted below.

    gap is the space from a diffusion contact to the gate (0.055 at least); a wider one spreads the strips apart.
    above lists the fingers whose gates are contacted above the diffusion instead, for two devices in one diffusion
    or a row whose strips leave downward."""
    kind, lvt = MODELS[model]
    finger = snap(w / nf)
    pitch = snap(l + 2 * gap + LICON_SIZE)
    first = x + DIFF_ENCLOSURE + LICON_SIZE / 2
    strips = [snap(first + k * pitch) for k in range(nf + 1)]
    right = strips[-1] + DIFF_ENCLOSURE + LICON_SIZE / 2
    top = y + finger
    canvas.box(DIFF, x, y, right, top)
    implant = IMPLANT_ENCLOSURE
    canvas.box(NSDM if kind == "n" else PSDM, x - implant, y - implant, right + implant, top + implant)
    if lvt:
        canvas.box(LVTN, x - LVT_ENCLOSURE, y - LVT_ENCLOSURE, right + LVT_ENCLOSURE, top + LVT_ENCLOSURE)
    for sx in strips:
        contact_strip(canvas, sx, y, top)

    # GATES
    lower = [k for k in range(nf) if k not in above]
    upper = [k for k in range(nf) if k in above]
    reach = SPLIT_CONTACT if lower and upper else GATE_CONTACT
    gate_y, upper_y = y - reach, top + reach
    gates = [snap((strips[k] + strips[k + 1]) / 2) for k in range(nf)]
    half = max(l / 2, 0.135)
    for fingers, cy, side in ((lower, gate_y, -1), (upper, upper_y, 1)):
        if not fingers:
            continue
        xs = [gates[k] for k in fingers]
        for gx in xs:
            if side < 0:
                canvas.box(POLY, gx - l / 2, gate_y, gx + l / 2, top + ENDCAP)
            else:
                canvas.box(POLY, gx - l / 2, y - ENDCAP, gx + l / 2, upper_y)
            canvas.rect(LICON, gx, cy, LICON_SIZE, LICON_SIZE)
            canvas.rect(MCON, gx, cy, 0.17, 0.17)
        # A strap past the other row's gate ends would break the poly spacing, so a split row gets a pad on each gate.
        pads = [(xs[0], xs[-1])] if len(fingers) == nf else [(gx, gx) for gx in xs]
        for x0, x1 in pads:
            canvas.box(POLY, x0 - half, cy - 0.165, x1 + half, cy + 0.165)
        canvas.box(NPC, xs[0] - 0.185, cy - 0.185, xs[-1] + 0.185, cy + 0.185)
        canvas.box(LI, xs[0] - 0.115, cy - 0.165, xs[-1] + 0.115, cy + 0.165)
        canvas.box(MET1, xs[0] - 0.115, cy - 0.185 + 0.04 * side, xs[-1] + 0.115, cy + 0.185 + 0.04 * side)
    return Mos(strips, gates, gate_y, top, right, upper_y)


def tap(canvas, x0, y0, x1, kind):
    """A contacted tap row from x0 to x1 above y0 (p: substrate, n: well, whose nwell the caller draws).

    Returns the y of its met1 rail's centre."""
    y1 = y0 + 0.41
    canvas.box(TAP, x0, y0, x1, y1)
    implant = IMPLANT_ENCLOSURE
    canvas.box(PSDM if kind == "p" else NSDM, x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    centre = y0 + 0.205
    licons = cut_row(fits(x1 - x0 - 0.24, LICON_SIZE, LICON_PITCH), LICON_PITCH, (x0 + x1) / 2)
    for cx in licons:
        canvas.rect(LICON, cx, centre, LICON_SIZE, LICON_SIZE)
    li0, li1 = licons[0] - 0.165, licons[-1] + 0.165
    canvas.box(LI, li0, centre - 0.085, li1, centre + 0.085)
    mcons = cut_row(fits(li1 - li0, 0.17, MCON_PITCH), MCON_PITCH, (li0 + li1) / 2)
    for cx in mcons:
        canvas.rect(MCON, cx, centre, 0.17, 0.17)
    canvas.box(MET1, mcons[0] - 0.145, centre - 0.145, mcons[-1] + 0.145, centre + 0.145)
    return centre


# PASSIVES

def mim(canvas, x, y, w, l, tabs=(), holes=()):
    """A cap_mim_m3_1 with capm's lower left at (x, y): met3 bottom plate and met4 top plate stitched by via3.

    tabs are x ranges where the bottom plate reaches further down to hold vias; holes are boxes kept free of via3,
    where a via4 lands on the top plate."""
    canvas.box(CAPM, x, y, x + w, y + l)
    canvas.box(MET3, x - PLATE_MARGIN, y - PLATE_MARGIN, x + w + PLATE_MARGIN, y + l + PLATE_MARGIN)
    for x0, x1 in tabs:
        canvas.box(MET3, x0, y - PLATE_TAB, x1, y - PLATE_MARGIN)
    canvas.box(MET4, x + TOP_INSET, y + TOP_INSET, x + w - TOP_INSET, y + l - TOP_INSET)
    inner = TOP_INSET + 0.1
    xs = cut_row(fits(w - 2 * inner, 0.2, 0.4), 0.4, x + w / 2)
    ys = cut_row(fits(l - 2 * inner, 0.2, 0.4), 0.4, y + l / 2)
    for cx in xs:
        for cy in ys:
            if not any(hx0 - 0.1 < cx < hx1 + 0.1 and hy0 - 0.1 < cy < hy1 + 0.1 for hx0, hy0, hx1, hy1 in holes):
                canvas.rect(VIA3, cx, cy, 0.2, 0.2)


def mim_tie(canvas, x, y, w):
    """Joins the plates of a MIM drawn by mim() at (x, y) through via3 on a tab in the middle of its lower edge."""
    cy = y - 0.3
    canvas.box(MET4, x + w / 2 - 1.0, cy - 0.165, x + w / 2 + 1.0, y + TOP_INSET + 0.5)
    for cx in cut_row(5, 0.4, x + w / 2):
        canvas.rect(VIA3, cx, cy, 0.2, 0.2)


def res_high_po(canvas, x, y, w, l):
    """A straight res_high_po of body w by l from (x, y) upward. Returns the centres of its two met1 heads.

    The body is the poly resistor marker, l long, as Magic measures it; each head holds one row of contact slots."""
    slot_width, slot_length = RES_SLOT
    bottom, top = y - RES_HEAD, y + l + RES_HEAD
    canvas.box(POLY, x, bottom, x + w, top)
    canvas.box(POLYRES, x, y, x + w, y + l)
    canvas.box(PSDM, x - 0.11, bottom - 0.11, x + w + 0.11, top + 0.11)
    canvas.box(NPC, x - 0.095, bottom - 0.095, x + w + 0.095, top + 0.095)
    rpm = max(w + 0.4, 1.27)
    canvas.box(RPM, x + w / 2 - rpm / 2, bottom - 0.2, x + w / 2 + rpm / 2, top + 0.2)
    count = max(1, int((w - 0.16 + 0.52) / (slot_width + 0.52)))
    slots = cut_row(count, slot_width + 0.52, x + w / 2)
    columns = cut_row(fits(w, 0.17, MCON_PITCH), MCON_PITCH, x + w / 2)
    heads = []
    for slot0, li0, li1 in ((y - slot_length, bottom, y + 0.08), (y + l, y + l - 0.08, top)):
        slot1 = slot0 + slot_length
        for sx in slots:
            canvas.box(LICON, sx - slot_width / 2, slot0, sx + slot_width / 2, slot1)
        canvas.box(LI, x, li0, x + w, li1)
        mcons = cut_row(fits(slot_length, 0.17, MCON_PITCH), MCON_PITCH, (slot0 + slot1) / 2)
        for cx in columns:
            for cy in mcons:
                canvas.rect(MCON, cx, cy, 0.17, 0.17)
        canvas.box(MET1, columns[0] - 0.115, mcons[0] - 0.145, columns[-1] + 0.115, mcons[-1] + 0.145)
        heads.append((x + w / 2, (slot0 + slot1) / 2))
    return heads


# BANK
SUB_UNIT = 15.66  # 0.5 pF cap_mim_m3_1
GAP_X, GAP_Y = 2.0, 2.4  # capm to capm; the tab below each plate takes 0.5 of GAP_Y
# Units of the active 4 by 4, bottom row first: each unit once in every row and every column, centred on the array.
PATTERN = ["3210", "1032", "2301", "0123"]
TOP = ["sum", "top1", "top2", "top3"]  # top plate net of U1..U4
BOTTOM = ["fb", "bot1", "bot2", "bot3"]  # bottom plate net of U1..U4
TOP_OFFSET = [3.03, 6.23, 9.43, 12.63]  # met5 of each unit's top plate, from the column's capm edge
BOTTOM_OFFSET = [14.5, 7.83, 4.63, 1.1]  # met2 of each unit's bottom plate

# Rows of met3 tracks over the switches, north to south, and gate tracks in met2 below them.
TRACKS = ["fb", "mid1", "mid2", "mid3", "bot1", "bot2", "bot3", "vref", "top1", "top2", "top3", "sum"]
TRACK_PITCH, LOW_TRACK = 0.8, 6.4  # the lowest track clears the tap row
CONTROLS = ["rst", "rstb", "sel1", "sel1b", "sel2", "sel2b", "sel3", "sel3b"]
TOP_BUSES = ["sum", "top1", "top2", "top3"]  # met4 under the array, north to south
BOTTOM_BUSES = ["fb", "bot1", "bot2", "bot3"]  # met3 under those, north to south


def switches():
    """The bank's transistors west to east, by the tap that their body needs: (model, w, l, left net, gate, right net)."""
    nmos, pmos = "nfet_01v8_lvt", "pfet_01v8_lvt"
    units = range(1, 4)
    west = [(nmos, 0.42, 0.15, f"top{s}", f"sel{s}b", "vref") for s in units]
    west += [(nmos, 1, 0.15, f"top{s}", f"sel{s}", "sum") for s in units]
    west += [(nmos, 0.42, 0.15, "sum", "rstb", "sum"), (nmos, 0.84, 0.15, "sum", "rst", "fb")]
    well = [(pmos, 2, 0.35, f"top{s}", f"sel{s}b", "sum") for s in units]
    well += [("pfet_01v8", 1, 0.35, "sum", "rst", "sum"), ("pfet_01v8", 2, 0.35, "sum", "rstb", "fb")]
    well += [(pmos, 4, 0.35, "fb", f"sel{s}b", f"mid{s}") for s in units]
    well += [(pmos, 4, 0.35, f"mid{s}", f"sel{s}b", f"bot{s}") for s in units]
    east = [(nmos, 1, 0.15, "fb", f"sel{s}", f"mid{s}") for s in units]
    east += [(nmos, 1, 0.15, f"mid{s}", f"sel{s}", f"bot{s}") for s in units]
    east += [("nfet_01v8", 0.42, 4, f"mid{s}", f"sel{s}b", "vss") for s in units]
    east += [(nmos, 0.42, 0.15, f"bot{s}", f"sel{s}b", "vref") for s in units]
    return [("p", west), ("n", well), ("p", east)]


def bank(layout):
    canvas = Canvas(layout, "ctia_bank")
    high_track = LOW_TRACK + TRACK_PITCH * (len(TRACKS) - 1)
    track_y = {net: high_track - TRACK_PITCH * row for row, net in enumerate(TRACKS)}
    control_y = {net: -1.3 - 0.7 * row for row, net in enumerate(CONTROLS)}
    tap_y = 5.0

    # SWITCH ROW
    # A reset switch takes sum through met1 from the dummy on its west, and only its fb side rises to the tracks,
    # so that no sum riser runs beside an fb riser.
    reach, gates, wells, x = {}, {}, [], 0.0
    for kind, group in switches():
        start, previous = x, None
        for model, w, l, left, gate, right in group:
            reset = {left, right} == {"sum", "fb"}
            gap = 0.3 if reset else max(0.055, snap((0.52 - LICON_SIZE - l) / 2))  # room for two via2 landings
            device = mos(canvas, x, 0, model, w, l, 1, gap)
            for sx, net in zip(device.strips, (left, right)):
                canvas.box(MET1, sx - 0.115, device.top - 0.2, sx + 0.115, device.top + 0.5)
                if reset and net == "sum":
                    wx, wtop = previous
                    canvas.box(MET1, wx, wtop + 0.19, sx, wtop + 0.51)
                    continue
                if net == "vss":  # a shunt's source rises on met1 straight into the tap rail
                    canvas.box(MET1, sx - 0.115, device.top, sx + 0.115, tap_y + 0.3)
                    continue
                via(canvas, sx, device.top + 0.35, 1, 2)
                canvas.box(MET2, sx - 0.15, device.top + 0.35, sx + 0.15, track_y[net])
                via(canvas, sx, track_y[net], 2, 3, landing=True)
                reach.setdefault(net, []).append(sx)
            gx = device.gates[0]
            canvas.box(MET1, gx - 0.115, control_y[gate] - 0.16, gx + 0.115, device.gate_y - 0.2)
            via(canvas, gx, control_y[gate], 1, 2)
            gates.setdefault(gate, []).append(gx)
            previous = (device.strips[-1], device.top)
            x = device.right + 0.8
        wells.append((kind, start, x - 0.8))
        x += 0.4
    row_end = x - 1.2

    # TAPS
    rails = {}
    for kind, x0, x1 in wells:
        tap(canvas, x0 - 0.2, tap_y, x1 + 0.2, kind)
        rails.setdefault(kind, []).append((x0 - 0.2, x1 + 0.2))
        if kind == "n":
            canvas.box(NWELL, x0 - 0.6, -0.8, x1 + 0.6, tap_y + 0.81)
    rail_y = tap_y + 0.205

    # ARRAY
    pitch_x, pitch_y = SUB_UNIT + GAP_X, SUB_UNIT + GAP_Y
    width = 6 * SUB_UNIT + 5 * GAP_X
    x0, y0 = snap(row_end / 2 - width / 2), high_track + 15.8
    column = [x0 + j * pitch_x for j in range(6)]
    row = [y0 + i * pitch_y for i in range(6)]
    # The top plate buses keep 3 um from the bottom plate buses, whose coupling would count on the large ranges only.
    top_bus_y = {net: high_track + 13.5 - 1.6 * k for k, net in enumerate(TOP_BUSES)}
    bottom_bus_y = {net: high_track + 4.8 - 1.0 * k for k, net in enumerate(BOTTOM_BUSES)}
    top_wires, bottom_wires = {}, {}
    for i in range(6):
        for j in range(6):
            x, y = column[j], row[i]
            if i in (0, 5) or j in (0, 5):
                mim(canvas, x, y, SUB_UNIT, SUB_UNIT, tabs=[(x + SUB_UNIT / 2 - 1.1, x + SUB_UNIT / 2 + 1.1)])
                mim_tie(canvas, x, y, SUB_UNIT)
                continue
            unit = int(PATTERN[i - 1][j - 1])
            vx, vy = x + TOP_OFFSET[unit], y + SUB_UNIT / 2
            bx, by = x + BOTTOM_OFFSET[unit], y - 0.3
            mim(canvas, x, y, SUB_UNIT, SUB_UNIT, tabs=[(bx - 0.5, bx + 0.5)], holes=[(vx - 0.7, vy - 0.7, vx + 0.7, vy + 0.7)])
            canvas.rect(VIA4, vx, vy, 0.8, 0.8)
            bus = top_bus_y[TOP[unit]]
            canvas.box(MET5, vx - 0.8, bus - 0.71, vx + 0.8, vy + 0.71)
            canvas.rect(VIA4, vx, bus, 0.8, 0.8)
            top_wires.setdefault(TOP[unit], []).append(vx)
            via(canvas, bx, by, 2, 3)
            bus = bottom_bus_y[BOTTOM[unit]]
            canvas.box(MET2, bx - 0.2, bus, bx + 0.2, by)
            via(canvas, bx, bus, 2, 3, landing=True)
            bottom_wires.setdefault(BOTTOM[unit], []).append(bx)

    # DUMMY RING
    # The dummies' met3 plates are merged into one ring, which is tied to vss at both lower corners.
    ring = [(i, j) for i in range(6) for j in range(6) if i in (0, 5) or j in (0, 5)]
    for i, j in ring:
        x, y = column[j], row[i]
        if (i, j + 1) in ring:
            canvas.box(MET3, x + SUB_UNIT, y - PLATE_MARGIN, column[j + 1], y + SUB_UNIT + PLATE_MARGIN)
        if (i + 1, j) in ring:
            canvas.box(MET3, x - PLATE_MARGIN, y + SUB_UNIT, x + SUB_UNIT + PLATE_MARGIN, row[i + 1])
    for x, (rail0, rail1) in ((column[0] + 4, rails["p"][0]), (column[5] + SUB_UNIT - 4, rails["p"][1])):
        canvas.box(MET3, x - 1, rail_y, x + 1, y0)
        via(canvas, x, rail_y, 1, 3, columns=3)
        canvas.box(MET1, min(x, rail0), rail_y - 0.145, max(x, rail1), rail_y + 0.145)

    # TOP PLATE BUSES
    # Each bus ends at its own drop to the tracks, the northern ones farther west, so no drop crosses a bus.
    # A vss plane in met3 under them takes the coupling from the bottom plate wires that cross below.
    east = max(max(top_wires[net]) for net in TOP_BUSES) + 1.1
    canvas.box(MET3, column[0] + 3, top_bus_y[TOP_BUSES[-1]] - 0.9, east, top_bus_y[TOP_BUSES[0]] + 0.9)
    drops = {}
    for k, net in enumerate(TOP_BUSES):
        drop = drops[net] = column[1] - 1.0 - 1.2 * (len(TOP_BUSES) - 1 - k)
        y = top_bus_y[net]
        canvas.box(MET4, drop - 0.3, y - 0.6, max(top_wires[net]) + 0.8, y + 0.6)
        canvas.box(MET4, drop - 0.3, track_y[net], drop + 0.3, y)
        via(canvas, drop, track_y[net], 3, 4)
        reach[net].append(drop)

    # BOTTOM PLATE BUSES
    taken = [x for wires in bottom_wires.values() for x in wires]
    drop = row_end + 1.0
    for net in BOTTOM_BUSES:
        while any(abs(drop - x) < 0.9 for x in taken):
            drop += 0.1
        y = bottom_bus_y[net]
        canvas.box(MET3, min(bottom_wires[net]) - 0.3, y - 0.3, max(bottom_wires[net] + [drop]) + 0.3, y + 0.3)
        via(canvas, drop, y, 2, 3, landing=True)
        canvas.box(MET2, drop - 0.2, track_y[net], drop + 0.2, y)
        via(canvas, drop, track_y[net], 2, 3, landing=True)
        reach[net].append(drop)
        taken.append(drop)

    # TRACKS
    for net, xs in reach.items():
        canvas.box(MET3, min(xs) - 0.25, track_y[net] - 0.2, max(xs) + 0.25, track_y[net] + 0.2)
    west = column[0] - PLATE_MARGIN
    for net, xs in gates.items():
        canvas.box(MET2, west, control_y[net] - 0.15, max(xs) + 0.16, control_y[net] + 0.15)

    # PORTS
    canvas.label(MET4, "sum", drops["sum"], top_bus_y["sum"])
    canvas.label(MET3, "fb", min(bottom_wires["fb"]), bottom_bus_y["fb"])
    canvas.label(MET3, "vref", min(reach["vref"]), track_y["vref"])
    canvas.label(MET1, "vss", rails["p"][0][0] + 0.5, rail_y)
    canvas.label(MET1, "vdda", rails["n"][0][0] + 0.5, rail_y)
    for net in CONTROLS:
        canvas.label(MET2, net, west + 0.3, control_y[net])

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


# AMPLIFIER
# Input pair fingers west to east in one diffusion: A is XMinn (gate inn, drain mirror), B is XMinp (gate inp,
# drain first), around shared tail strips.
PAIR = "ABBAABBAAB"
PAIR_STRIPS = ["mirror", "tail", "first", "tail", "mirror", "tail", "first", "tail", "mirror", "tail", "first"]
LOAD_STRIPS = ["mirror", "vdda", "first", "vdda", "mirror"]  # diode, load, load, diode
TAIL_STRIPS = ["ib_ota"] + ["vss", "tail"] * 5  # the bias diode, then the nine tail units
SINK_ROWS = [7, 6, 6, 6]  # fingers of the 25 sink units, bottom row first
MILLER_UNIT = 22.4
FILTER_PITCH = 3.0
SPACE = 0.8  # between separate diffusions, for the implant and lvtn spacing
START_X, START_Y = 86.0, 18.0  # start switches and park east of the sink diode, beside the filter
START_OUT_Y = 16.2  # out's met2 from the Miller strap, above the sink rows
PARK_LINE_Y = -0.3
INP_LINE_Y = -0.9
INP_OFFSET = 1.5  # inp's turn down, west of the input lines' ends


def mos_width(l, nf=1, gap=0.055):
    return snap(nf * snap(l + 2 * gap + LICON_SIZE) + 2 * DIFF_ENCLOSURE + LICON_SIZE)


def strap(canvas, device, nets, levels):
    """Joins the strips of each net in levels by a met2 bus at its height over the diffusion."""
    for net, y in levels.items():
        xs = [sx for sx, name in zip(device.strips, nets) if name == net]
        for sx in xs:
            via(canvas, sx, y, 1, 2)
        canvas.box(MET2, xs[0] - 0.16, y - 0.16, xs[-1] + 0.16, y + 0.16)


def drop(canvas, device, nets, net, y):
    """Runs the strips of net in met1 to a rail at y, above or below the diffusion."""
    for sx, name in zip(device.strips, nets):
        if name == net:
            canvas.box(MET1, sx - 0.115, min(y, device.top - 0.2), sx + 0.115, max(y, device.top - 0.2))


def dummy(canvas, x, y, model, w, l, rail_y):
    """A shorted finger whose gate, drain and source are tied in met1 to a rail below it."""
    device = mos(canvas, x, y, model, w, l, 1, above=(0,))
    cy = device.upper_y
    left, right = device.strips[0] - 0.115, device.strips[1] + 0.115
    canvas.box(MET1, left, cy - 0.145, right, cy + 0.225)
    for sx in device.strips:
        canvas.box(MET1, sx - 0.115, rail_y, sx + 0.115, cy)
    return device


def ota(layout):
    canvas = Canvas(layout, "ctia_ota")
    nmos, pmos, lvt = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
    tail_y, low_tap_y = 1.6, 3.9
    pair_x, pair_y = 3.17, 5.8
    high_tap_y = pair_y + 10 + SPLIT_CONTACT + 0.7
    well_tap_y = high_tap_y + 1.3
    pmos_y = well_tap_y + 1.0
    low_rail, high_rail, well_rail = low_tap_y + 0.205, high_tap_y + 0.205, well_tap_y + 0.205
    spine_x = 31.0
    enableb_y = 0.3

    # INPUT PAIR AND DUMMIES
    pair = mos(canvas, pair_x, pair_y, lvt, 100, 2, 10, above=[k for k, side in enumerate(PAIR) if side == "B"])
    strap(canvas, pair, PAIR_STRIPS, {"tail": pair_y + 1.0, "mirror": pair_y + 5.0})
    # first leaves each of its strips upward and joins above the pair, so no first wire crosses an inn gate.
    first_join = pair.upper_y + 0.45
    first_strips = [sx for sx, net in zip(pair.strips, PAIR_STRIPS) if net == "first"]
    for sx in first_strips:
        via(canvas, sx, pair.top - 0.3, 1, 2)
        canvas.box(MET2, sx - 0.16, pair.top - 0.3, sx + 0.16, first_join)
    canvas.box(MET2, first_strips[0] - 0.16, first_join - 0.16, first_strips[-1] + 0.16, first_join + 0.16)
    west = dummy(canvas, pair_x - SPACE - mos_width(2), pair_y, lvt, 10, 2, low_rail)
    dummy(canvas, pair.right + SPACE, pair_y, lvt, 10, 2, low_rail)
    inn_x = pair.gates[PAIR.index("A")]
    inp_x = pair.gates[PAIR.index("B")]
    edge = west.strips[0] - 0.6
    via(canvas, inn_x, pair.gate_y, 1, 2)
    canvas.box(MET2, edge, pair.gate_y - 0.16, inn_x + 0.16, pair.gate_y + 0.16)
    via(canvas, inp_x, pair.upper_y, 1, 2)
    canvas.box(MET2, edge, pair.upper_y - 0.16, inp_x + 0.16, pair.upper_y + 0.16)

    # TAIL AND BIAS DIODE
    tail = mos(canvas, pair_x, tail_y, nmos, 20, 2, 10)
    tail_bus = tail_y + 1.45
    strap(canvas, tail, TAIL_STRIPS, {"tail": tail_bus})
    drop(canvas, tail, TAIL_STRIPS, "vss", low_rail)
    diode = tail.strips[0]
    canvas.box(MET1, diode - 0.115, tail.gate_y - 0.225, tail.gates[0], tail.gate_y + 0.145)
    canvas.box(MET1, diode - 0.115, tail.gate_y, diode + 0.115, tail_y + 0.3)
    for sx in (tail.strips[2], tail.strips[-3]):
        canvas.box(MET2, sx - 0.16, tail_bus, sx + 0.16, pair_y + 1.0)

    # TAIL CLAMP
    tail_clamp = mos(canvas, pair_x - SPACE - mos_width(0.5, gap=0.3), tail_y, nmos, 0.42, 0.5, 1, gap=0.3)
    drop(canvas, tail_clamp, ["vss", "ib_ota"], "vss", low_rail)
    canvas.box(MET1, tail_clamp.strips[1] - 0.115, tail_y + 0.05, diode + 0.115, tail_y + 0.35)
    west_enableb = tail_clamp.gates[0]
    via(canvas, west_enableb, tail_clamp.gate_y, 1, 2)
    canvas.box(MET2, west_enableb - 0.16, enableb_y, west_enableb + 0.16, tail_clamp.gate_y)

    # SINK ROWS
    rows_x, row_pitch = spine_x + 1.4, 3.6
    rows, row_buses = [], []
    for i, fingers in enumerate(SINK_ROWS):
        y = tail_y + i * row_pitch
        row = mos(canvas, rows_x, y, nmos, 2 * fingers, 4, fingers)
        nets = ["vss", "out"] * (fingers // 2 + 1)
        strap(canvas, row, nets, {"out": y + 1.45})
        drop(canvas, row, nets, "vss", y + 2.505)
        rows.append(row)
        row_buses.append(y + 1.45)
    sink_x = max(row.right for row in rows) + 0.8
    for row in rows:
        canvas.box(MET1, row.gates[-1], row.gate_y - 0.225, sink_x + 0.15, row.gate_y + 0.145)
    canvas.box(MET1, sink_x - 0.15, rows[0].gate_y - 0.225, sink_x + 0.15, rows[-1].gate_y + 0.145)

    # SUBSTRATE TAPS
    tap(canvas, edge - 0.4, low_tap_y, rows[0].right + 0.2, "p")
    tap(canvas, edge - 0.4, high_tap_y, spine_x + 0.3, "p")
    for row in rows[1:]:
        tap(canvas, spine_x - 0.3, row.top + 0.3, row.right + 0.2, "p")
    rails = [low_rail, high_rail] + [row.top + 0.505 for row in rows[1:]]
    for y in rails:
        via(canvas, spine_x, y, 1, 2)
    canvas.box(MET2, spine_x - 0.16, min(rails), spine_x + 0.16, max(rails))

    # LOAD MIRROR AND DUMMIES
    load_x = snap((pair_x + pair.right - mos_width(4, 4)) / 2)
    load = mos(canvas, load_x, pmos_y, pmos, 32, 4, 4, above=range(4))
    drop(canvas, load, LOAD_STRIPS, "vdda", well_rail)
    for sx in (load.strips[0], load.strips[-1]):
        canvas.box(MET1, sx - 0.115, load.top - 0.3, sx + 0.115, load.upper_y)
    canvas.box(MET1, load.strips[0] - 0.115, load.upper_y - 0.145, load.strips[-1] + 0.115, load.upper_y + 0.225)
    dummy(canvas, load_x - SPACE - mos_width(4), pmos_y, pmos, 8, 4, well_rail)
    dummy(canvas, load.right + SPACE, pmos_y, pmos, 8, 4, well_rail)

    # DRIVER
    driver_x = rows_x + 1.0
    driver = mos(canvas, driver_x, pmos_y, pmos, 160, 0.5, 32, above=range(32))
    driver_nets = ["vdda", "out"] * 16 + ["vdda"]
    out_bus = pmos_y + 2.5
    strap(canvas, driver, driver_nets, {"out": out_bus})
    drop(canvas, driver, driver_nets, "vdda", well_rail)

    # DRIVER CLAMP
    driver_clamp = mos(canvas, driver.right + SPACE, pmos_y, pmos, 0.42, 0.5, 1, gap=0.3, above=(0,))
    drop(canvas, driver_clamp, ["vdda", "first"], "vdda", well_rail)
    drain = driver_clamp.strips[1]
    canvas.box(MET1, drain - 0.115, driver_clamp.top - 0.2, drain + 0.115, driver.upper_y + 0.225)
    canvas.box(MET1, driver.gates[-1], driver.upper_y - 0.145, drain + 0.115, driver.upper_y + 0.225)
    enable_x, enable_y = driver_clamp.gates[0], driver_clamp.upper_y + 0.4
    via(canvas, enable_x, enable_y, 1, 2)
    canvas.box(MET1, enable_x - 0.115, driver_clamp.upper_y, enable_x + 0.115, enable_y)
    well_end = driver_clamp.right + 0.6
    tap(canvas, edge - 0.4, well_tap_y, well_end - 0.4, "n")
    canvas.box(NWELL, edge - 0.8, well_tap_y - 0.3, well_end, load.upper_y + 0.6)

    # FIRST STAGE WIRING
    # first rises from the pair to the load's middle strip and runs east above the driver to its gate row.
    first_x = load.strips[2]
    first_y = driver.upper_y
    canvas.box(MET2, first_x - 0.16, first_join, first_x + 0.16, first_y + 0.16)
    via(canvas, first_x, first_y, 1, 2)
    canvas.box(MET2, first_x - 0.16, first_y - 0.16, driver.gates[0] + 0.16, first_y + 0.16)
    via(canvas, driver.gates[0], first_y, 1, 2)
    mirror_x = load.gates[1]
    via(canvas, mirror_x, pair_y + 5.0, 2, 3)
    canvas.box(MET3, mirror_x - 0.3, pair_y + 5.0, mirror_x + 0.3, load.upper_y)
    via(canvas, mirror_x, load.upper_y, 1, 3)

    # MILLER CAPACITOR
    miller_x, miller_y = 1.0, load.upper_y + 1.8
    pitch = MILLER_UNIT + GAP_X
    corners = [(miller_x + i * pitch, miller_y + j * pitch) for j in range(2) for i in range(2)]
    for x, y in corners:
        mim(canvas, x, y, MILLER_UNIT, MILLER_UNIT)
    span = MILLER_UNIT + pitch
    plate = (miller_x - PLATE_MARGIN, miller_y - PLATE_MARGIN)
    canvas.box(MET3, *plate, plate[0] + span + 2 * PLATE_MARGIN, plate[1] + span + 2 * PLATE_MARGIN)
    middle = MILLER_UNIT / 2
    for x, y in corners[:2]:
        canvas.box(MET4, x + middle - 1.0, y + MILLER_UNIT - TOP_INSET, x + middle + 1.0, y + pitch + TOP_INSET)
    for x, y in corners[::2]:
        canvas.box(MET4, x + MILLER_UNIT - TOP_INSET, y + middle - 1.0, x + pitch + TOP_INSET, y + middle + 1.0)
    out_x = driver.strips[15]
    canvas.box(MET3, out_x - 0.3, row_buses[0], out_x + 0.3, miller_y)
    for y in row_buses + [out_bus]:
        via(canvas, out_x, y, 2, 3, landing=True)

    # NULLING RESISTOR
    null_x = miller_x + span + PLATE_MARGIN + 1.5
    null_y = load.upper_y + 3.4
    first_head, comp_head = res_high_po(canvas, null_x, null_y, 1, 8.2)
    via(canvas, *first_head, 1, 2)
    canvas.box(MET2, first_head[0] - 0.16, first_y, first_head[0] + 0.16, first_head[1])
    via(canvas, first_head[0], first_y, 1, 2)
    via(canvas, *comp_head, 1, 4)
    east_plate = miller_x + span - TOP_INSET
    canvas.box(MET4, east_plate - 0.2, comp_head[1] - 0.3, comp_head[0] + 0.25, comp_head[1] + 0.3)

    # SINK FILTER
    filter_x, filter_y = sink_x + 1.5, 2.5
    heads = [res_high_po(canvas, filter_x + k * FILTER_PITCH, filter_y, 0.35, 51) for k in range(4)]
    # heads west to east: Rf4 (sink), Rf3, Rf2, Rf1 (ib_out)
    for (west_head, east_head), side in zip(zip(heads, heads[1:]), (1, 0, 1)):
        (x0, y0), (x1, _) = west_head[side], east_head[side]
        canvas.box(MET1, x0 - 0.115, y0 - 0.145, x1 + 0.115, y0 + 0.145)
    sink_head = heads[0][0]
    canvas.box(MET1, sink_x - 0.15, sink_head[1] - 0.145, sink_head[0] + 0.115, sink_head[1] + 0.145)

    # FILTER CAPACITOR
    cap_x, cap_y = null_x + 3.0, miller_y
    mim(canvas, cap_x, cap_y, 40, 40)
    via(canvas, sink_x, rows[-1].gate_y, 1, 4)
    canvas.box(MET4, sink_x - 0.5, rows[-1].gate_y, sink_x + 0.5, cap_y + 1.0)

    # SINK DIODE AND CLAMP
    diode_x = filter_x + 3 * FILTER_PITCH + 3.0
    sink_diode = mos(canvas, diode_x, tail_y, nmos, 2, 4, 1)
    sink_clamp = mos(canvas, sink_diode.right + SPACE, tail_y, nmos, 0.42, 0.5, 1, gap=0.3)
    drop(canvas, sink_diode, ["vss", "ib_out"], "vss", low_rail)
    drop(canvas, sink_clamp, ["ib_out", "vss"], "vss", low_rail)
    drain = sink_diode.strips[1]
    canvas.box(MET1, sink_diode.gates[0], sink_diode.gate_y - 0.225, drain + 0.115, sink_diode.gate_y + 0.145)
    canvas.box(MET1, drain - 0.115, sink_diode.gate_y, drain + 0.115, tail_y + 0.3)
    canvas.box(MET1, drain - 0.115, tail_y + 0.05, sink_clamp.strips[0] + 0.115, tail_y + 0.35)
    tap(canvas, diode_x - 0.2, low_tap_y, sink_clamp.right + 0.2, "p")
    ib_out_head = heads[-1][0]
    via(canvas, *ib_out_head, 1, 2)
    canvas.box(MET2, ib_out_head[0] - 0.16, ib_out_head[1], ib_out_head[0] + 0.16, tail_y + 1.2)
    canvas.box(MET2, ib_out_head[0] - 0.16, tail_y + 1.04, drain + 0.16, tail_y + 1.36)
    via(canvas, drain, tail_y + 1.2, 1, 2)
    east_enableb = sink_clamp.gates[0]
    via(canvas, east_enableb, sink_clamp.gate_y, 1, 2)
    canvas.box(MET2, east_enableb - 0.16, enableb_y, east_enableb + 0.16, sink_clamp.gate_y)
    canvas.box(MET2, west_enableb - 0.16, enableb_y - 0.16, east_enableb + 0.16, enableb_y + 0.16)

    # VSS TO THE EAST TAP AND THE FILTER CAPACITOR
    ground_x = sink_diode.strips[0] + 1.5
    via(canvas, rows[0].right - 0.3, low_rail, 1, 2)
    via(canvas, diode_x, low_rail, 1, 2)
    canvas.box(MET2, rows[0].right - 0.3, low_rail - 0.16, diode_x, low_rail + 0.16)
    via(canvas, ground_x, low_rail, 1, 3)
    canvas.box(MET3, ground_x - 0.3, low_rail, ground_x + 0.3, cap_y)

    # SECOND STAGE START
    # Both switches share one diffusion: out, the middle node, then the sink's gate.
    start = mos(canvas, START_X, START_Y, lvt, 0.84, 0.15, 2, gap=0.3, above=(1,))
    out_strip, _, sink_strip = start.strips
    canvas.box(MET1, out_strip - 0.115, START_OUT_Y, out_strip + 0.115, start.top - 0.2)
    via(canvas, out_strip, START_OUT_Y, 1, 2)
    sink_y = (START_Y + start.top) / 2
    via(canvas, sink_strip, sink_y, 1, 4)
    canvas.box(MET4, sink_x, sink_y - 0.3, sink_strip, sink_y + 0.3)
    start_enable = start.gates[1]
    via(canvas, start_enable, start.upper_y, 1, 2)
    canvas.box(MET2, start_enable - 0.16, start.upper_y, start_enable + 0.16, enable_y + 0.16)
    canvas.box(MET2, enable_x, enable_y - 0.16, start_enable + 0.16, enable_y + 0.16)
    tap(canvas, out_strip - 0.3, start.upper_y + 0.6, sink_strip + 0.3, "p")

    # OUTPUT PARK
    # out reaches both devices in met2 from the Miller strap, above the sink rows.
    park = mos(canvas, start.right + SPACE, START_Y - 1.0, lvt, 4, 0.15, 1, gap=0.3)
    park_out, park_inp = park.strips
    canvas.box(MET1, park_out - 0.115, START_OUT_Y, park_out + 0.115, park.top - 0.2)
    via(canvas, park_out, START_OUT_Y, 1, 2)
    canvas.box(MET2, out_x, START_OUT_Y - 0.16, park_out + 0.16, START_OUT_Y + 0.16)
    via(canvas, out_x, START_OUT_Y, 2, 3, landing=True)
    tap(canvas, park_out - 0.3, park.top + 0.5, park_inp + 0.3, "p")

    # PARK AND INP LINES
    # The park gates run in met1 down to a met2 line under the enableb line. inp comes round the west side of the
    # pair and east along the bottom, under the park line.
    for x, top in ((start.gates[0], start.gate_y), (park.gates[0], park.gate_y)):
        canvas.box(MET1, x - 0.115, PARK_LINE_Y, x + 0.115, top)
        via(canvas, x, PARK_LINE_Y, 1, 2)
    canvas.box(MET2, start.gates[0] - 0.16, PARK_LINE_Y - 0.16, park.gates[0] + 0.16, PARK_LINE_Y + 0.16)
    inp_west = edge - INP_OFFSET
    canvas.box(MET2, inp_west - 0.16, pair.upper_y - 0.16, edge, pair.upper_y + 0.16)
    canvas.box(MET2, inp_west - 0.16, INP_LINE_Y - 0.16, inp_west + 0.16, pair.upper_y + 0.16)
    canvas.box(MET2, inp_west - 0.16, INP_LINE_Y - 0.16, park_inp + 0.16, INP_LINE_Y + 0.16)
    canvas.box(MET1, park_inp - 0.115, INP_LINE_Y, park_inp + 0.115, park.top - 0.2)
    via(canvas, park_inp, INP_LINE_Y, 1, 2)

    # PORTS
    canvas.label(MET2, "park", park.gates[0], PARK_LINE_Y)
    canvas.label(MET2, "inn", edge + 0.2, pair.gate_y)
    canvas.label(MET2, "inp", edge + 0.2, pair.upper_y)
    canvas.label(MET3, "out", out_x, out_bus)
    canvas.label(MET1, "ib_ota", tail.gates[0], tail.gate_y)
    canvas.label(MET1, "ib_out", sink_diode.gates[0], sink_diode.gate_y)
    canvas.label(MET2, "enable", enable_x, enable_y)
    canvas.label(MET2, "enableb", west_enableb, enableb_y)
    canvas.label(MET1, "vdda", edge, well_rail)
    canvas.label(MET1, "vss", edge, low_rail)

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


CELLS = {"ctia_bank": bank, "ctia_ota": ota}


def main(folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        layout.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"), sys.argv[2:])
