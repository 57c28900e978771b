import math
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


# ROWS
SPACE = 0.8  # between separate diffusions, for the implant and lvtn spacing
MIM_GAP = 2.0  # capm to capm between units


def mos_width(l, nf=1, gap=0.055):
    return snap(nf * snap(l + 2 * gap + LICON_SIZE) + 2 * DIFF_ENCLOSURE + LICON_SIZE)


def strap(canvas, device, nets, levels):
    """Joins the strips of each net in levels by a met2 bus at its height over the diffusion."""
    for net, y in levels.items():
        xs = [sx for sx, name in zip(device.strips, nets) if name == net]
        for sx in xs:
            via(canvas, sx, y, 1, 2)
        canvas.box(MET2, xs[0] - 0.16, y - 0.16, xs[-1] + 0.16, y + 0.16)


def riser(canvas, x, y, track):
    """Takes a strip at x from met1 at y up through met2 to a met3 track at the height track."""
    via(canvas, x, y, 1, 2)
    canvas.box(MET2, x - 0.15, y, x + 0.15, track)
    via(canvas, x, track, 2, 3, landing=True)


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



def write(draw, argv):
    """Draws one cell into FOLDER/NAME.gds, FOLDER being the first argument (build/layout by default)."""
    folder = Path(argv[1] if len(argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    layout.write(str(folder / f"{cell.name}.gds"))


# DEEP N-WELL
DNWELL = (64, 18)
RING_IN, RING_OUT = 1.3, 0.5  # nwell over the dnwell's edge, inside and outside it (rules: 1.03 and 0.4)


def deep_well(canvas, x0, y0, x1, y1, holes):
    """A dnwell from (x0, y0) to (x1, y1) under one nwell that covers it and its edge, but for the p-well holes.

    holes are boxes (x0, y0, x1, y1) at least RING_IN inside the dnwell; each is an isolated p-well."""
    for hx0, hy0, hx1, hy1 in holes:
        if min(hx0 - x0, hy0 - y0, x1 - hx1, y1 - hy1) < RING_IN - 1e-6:
            raise ValueError(f"p-well ({hx0}, {hy0}, {hx1}, {hy1}) is too close to the dnwell's edge")
    canvas.box(DNWELL, x0, y0, x1, y1)
    well = db.Region(db.Box(nm(x0 - RING_OUT), nm(y0 - RING_OUT), nm(x1 + RING_OUT), nm(y1 + RING_OUT)))
    for hx0, hy0, hx1, hy1 in holes:
        well -= db.Region(db.Box(nm(hx0), nm(hy0), nm(hx1), nm(hy1)))
    canvas.cell.shapes(canvas.layout.layer(*NWELL)).insert(well)
