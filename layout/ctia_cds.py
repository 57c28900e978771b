import sys

import klayout.db as db

from devices import (
    LI, LICON, LICON_SIZE, MCON, MET1, MET2, MET3, MET4, MIM_GAP, NWELL, PLATE_MARGIN, PSDM, SPACE, TAP, TOP_INSET,
    VIA3, Canvas, cut_row, fits, mim, mos, res_high_po, riser, snap, tap, via, write,
)


# HOLDS
HOLD_UNIT = 31.47  # 2 pF cap_mim_m3_1
SHIELD_GAP = 4.0  # capm to capm between the two holds, with the grounded met4 shield in the middle
HALF_PITCH = 11.6  # wall to wall of one hold's switch column
BAND_LENGTH = 26
TRACK_SEGMENTS = 6  # XRtr in straight pieces of equal length, joined in met1
TRACK_LENGTH = 149
SEGMENT_PITCH = 2.4

# Heights shared by both switch columns, the bootstrap and the east devices.
SWITCH_Y = 2.0  # sample switch
VO_Y = 3.6  # vo in met3
BAND_Y = 6.0  # band resistor body, and the track resistor's
TAP_HIGH_Y = 30.0
TRACK_REF_Y = 31.2
CLAMP_Y = 32.4  # clamp in met2, at the gate contacts of the top row
TOP_ROW_Y = 32.8  # the clamp and the dummy or track switch
HOLD_Y = 33.6  # hold strap in met2 over the top row
REF_RISE_Y = 34.5
VREF_Y = 35.0
TRACK_R_Y = 35.8
ARRAY_Y = 37.6

# Bootstrap: gate lines in met2 under its row, strip tracks in met3 over it.
BOOT_Y = 5.7
BOOT_LINES = {"vdda": 4.4, "steer": 3.7, "samp_s": 3.0, "samp_sb": 2.3, "boost": 1.6}
BOOT_TRACKS = {"vo": 8.4, "vdda": 9.2, "boost": 10.0, "steer": 10.8, "bot": 11.6}
BOOT_CAP = 7


def boot_devices():
    """The bootstrap's transistors west to east by their body: (model, w, l, left net, gate, right net)."""
    nmos, pmos = "nfet_01v8", "pfet_01v8"
    well = [
        (pmos, 0.42, 0.15, "vdda", "boost", "top"),  # XMchg
        (pmos, 0.42, 0.15, "top", "steer", "boost"),  # XMtop
        (pmos, 0.42, 1, "top", "boost", "steer"),  # XMst_off
    ]
    substrate = [
        (nmos, 0.42, 0.15, "steer", "samp_s", "bot"),  # XMst_on
        (nmos, 0.42, 0.15, "bot", "boost", "steer"),  # XMst_hold
        (nmos, 0.42, 0.15, "bot", "samp_sb", "vss"),  # XMbot
        (nmos, 0.42, 0.15, "vss", "samp_sb", "casc"),  # XMoff
        (nmos, 0.42, 0.15, "casc", "vdda", "boost"),  # XMcas
        ("nfet_01v8_lvt", 0.42, 0.15, "bot", "boost", "vo"),  # XMin
    ]
    return [("n", well), ("p", substrate)]


def wall(canvas, x, y0, y1):
    """A substrate tap standing from y0 to y1 about x, with its met1; its contacts keep clear of rows at its ends."""
    canvas.box(TAP, x - 0.205, y0, x + 0.205, y1)
    canvas.box(PSDM, x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    licons = cut_row(fits(y1 - y0 - 1.4, LICON_SIZE, 0.34), 0.34, (y0 + y1) / 2)
    for cy in licons:
        canvas.rect(LICON, x, cy, LICON_SIZE, LICON_SIZE)
    canvas.box(LI, x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
    mcons = cut_row(fits(licons[-1] - licons[0] + 0.33, 0.17, 0.36), 0.36, (y0 + y1) / 2)
    for cy in mcons:
        canvas.rect(MCON, x, cy, 0.17, 0.17)
    canvas.box(MET1, x - 0.145, y0 + 0.2, x + 0.145, y1 - 0.2)


def cds(layout):
    canvas = Canvas(layout, "ctia_cds")
    lvt = "nfet_01v8_lvt"
    rail_high = TAP_HIGH_Y + 0.205

    # BOOTSTRAP ROW
    tap_y = BOOT_Y + 0.42 + 0.9
    rail_y = tap_y + 0.205
    risers_x = {"boost": 0.0, "steer": 0.7, "vdda": 1.4}
    x = 3.0
    reach, gates, groups = {}, {}, []
    previous = None
    for kind, group in boot_devices():
        start = x
        for model, w, l, left, gate, right in group:
            device = mos(canvas, x, BOOT_Y, model, w, l, 1, 0.1)
            for sx, net in zip(device.strips, (left, right)):
                canvas.box(MET1, sx - 0.115, device.top - 0.2, sx + 0.115, device.top + 0.5)
                if net == "casc":  # the cascode's two strips face each other and join in met1
                    if previous:
                        canvas.box(MET1, previous, device.top + 0.19, sx, device.top + 0.51)
                    previous = sx
                    continue
                if net in ("vss", "top"):  # straight into the tap rail of the row
                    canvas.box(MET1, sx - 0.115, device.top, sx + 0.115, rail_y + 0.1)
                    continue
                riser(canvas, sx, device.top + 0.35, BOOT_TRACKS[net])
                reach.setdefault(net, []).append(sx)
            gx = device.gates[0]
            line = BOOT_LINES[gate]
            canvas.box(MET1, gx - 0.115, line - 0.16, gx + 0.115, device.gate_y - 0.2)
            via(canvas, gx, line, 1, 2)
            gates.setdefault(gate, []).append(gx)
            x = device.right + SPACE
        groups.append((kind, start, x - SPACE))
        x += 0.4
    boot_end = x - 1.2

    # BOOTSTRAP TAPS
    for kind, x0, x1 in groups:
        tap(canvas, x0 - 0.2, tap_y, x1 + 0.2, kind)
        if kind == "n":
            canvas.box(NWELL, x0 - 0.6, BOOT_Y - 0.8, x1 + 0.6, tap_y + 0.81)
    well_x0 = groups[0][1] - 0.2

    # BOOT CAPACITOR
    # Its bottom plate drops onto the bot track, and its top plate takes the well's tap rail west of the row.
    top_x = well_x0 - 0.7
    cap_x, cap_y = top_x - 1.0, BOOT_TRACKS["bot"] + 1.6
    mim(canvas, cap_x, cap_y, BOOT_CAP, BOOT_CAP)
    bot_x = cap_x + 1.5
    canvas.box(MET3, bot_x - 0.3, BOOT_TRACKS["bot"], bot_x + 0.3, cap_y)
    reach["bot"].append(bot_x)
    canvas.box(MET1, top_x, rail_y - 0.145, well_x0 + 0.3, rail_y + 0.145)
    via(canvas, top_x, rail_y, 1, 4)
    canvas.box(MET4, top_x - 0.3, rail_y, top_x + 0.3, cap_y + TOP_INSET + 0.5)

    # BOOTSTRAP JOINS
    # Nets that are both a gate and a strip rise in met1 west of the row, from their gate line to their track.
    for net, rx in risers_x.items():
        canvas.box(MET1, rx - 0.115, BOOT_LINES[net], rx + 0.115, BOOT_TRACKS[net])
        via(canvas, rx, BOOT_LINES[net], 1, 2)
        via(canvas, rx, BOOT_TRACKS[net], 1, 3)
        reach[net].append(rx)
        gates[net].append(rx)

    # SWITCH COLUMNS
    # hold_s and hold_r each have a column of their own between grounded walls, drawn alike: the sample switch at the
    # bottom, its band resistor standing above it, and the clamp and the dummy or track switch at the top, under the
    # hold's capacitors.
    west = snap(boot_end + 3.0)
    middle = west + HALF_PITCH
    east = middle + HALF_PITCH
    column = {"s": west + 0.6, "r": middle + 0.6}
    for wx in (west, middle, east):
        wall(canvas, wx, -0.2, TAP_HIGH_Y + 0.41)
    straps, references = {}, {}
    for side, cx in column.items():
        sample = mos(canvas, cx, SWITCH_Y, lvt, 0.84, 0.15)
        vo_strip, band_strip = sample.strips
        canvas.box(MET1, vo_strip - 0.115, sample.top - 0.2, vo_strip + 0.115, VO_Y + 0.1)
        via(canvas, vo_strip, VO_Y, 1, 3)
        gx = sample.gates[0]
        via(canvas, gx, sample.gate_y, 1, 2)
        gates.setdefault("boost" if side == "s" else "samp_r", []).append(gx)

        # BAND RESISTOR
        rx = cx + 1.8
        low, high = res_high_po(canvas, rx, BAND_Y, 0.35, BAND_LENGTH)
        canvas.box(MET1, band_strip - 0.115, sample.top - 0.2, band_strip + 0.115, low[1] + 0.16)
        canvas.box(MET1, band_strip - 0.115, low[1] - 0.16, low[0] + 0.115, low[1] + 0.16)

        # CLAMP AND DUMMY OR TRACK SWITCH
        clamp = mos(canvas, cx + 3.4, TOP_ROW_Y, "nfet_01v8", 0.42, 4)
        switch = mos(canvas, clamp.right + SPACE, TOP_ROW_Y, lvt, 0.42, 0.15)
        hold_a, ground = clamp.strips
        hold_b, reference = switch.strips
        canvas.box(MET1, high[0] - 0.115, high[1] - 0.16, hold_a + 0.115, high[1] + 0.16)
        canvas.box(MET1, ground - 0.115, rail_high, ground + 0.115, clamp.top - 0.2)
        for sx in (hold_a, hold_b):
            canvas.box(MET1, sx - 0.115, clamp.top - 0.2, sx + 0.115, HOLD_Y + 0.1)
            via(canvas, sx, HOLD_Y, 1, 2)
        canvas.box(MET2, hold_a - 0.16, HOLD_Y - 0.16, hold_b + 0.16, HOLD_Y + 0.16)
        strap = snap((hold_a + hold_b) / 2)
        via(canvas, strap, HOLD_Y, 2, 4)
        straps[side] = strap
        canvas.box(MET1, reference - 0.115, switch.top - 0.2, reference + 0.115, REF_RISE_Y + 0.1)
        via(canvas, reference, REF_RISE_Y, 1, 2)
        rise = VREF_Y if side == "s" else TRACK_R_Y
        canvas.box(MET2, reference - 0.15, REF_RISE_Y, reference + 0.15, rise)
        via(canvas, reference, rise, 2, 3, landing=True)
        references[side] = reference
        via(canvas, clamp.gates[0], CLAMP_Y, 1, 2)
        gates.setdefault("clamp", []).append(clamp.gates[0])
        sx = switch.gates[0]
        if side == "s":  # the dummy's gate goes to the tap row under it
            canvas.box(MET1, sx - 0.115, rail_high, sx + 0.115, switch.gate_y)
        else:
            canvas.box(MET1, sx - 0.115, TRACK_REF_Y - 0.16, sx + 0.115, switch.gate_y)
            via(canvas, sx, TRACK_REF_Y, 1, 2)
            gates.setdefault("track_ref", []).append(sx)
        tap(canvas, cx + 3.2, TAP_HIGH_Y, cx + HALF_PITCH - 0.6, "p")
        canvas.box(MET1, cx + 3.4, rail_high - 0.145, cx + HALF_PITCH - 0.6, rail_high + 0.145)

    # TRACK RESISTOR
    # Both ends stand at the top, so the pieces are even in number.
    piece = snap(TRACK_LENGTH / TRACK_SEGMENTS)
    heads = [res_high_po(canvas, east + 1.6 + k * SEGMENT_PITCH, BAND_Y, 0.35, piece) for k in range(TRACK_SEGMENTS)]
    for k in range(TRACK_SEGMENTS - 1):
        side = 0 if k % 2 == 0 else 1
        (x0, y0), (x1, _) = heads[k][side], heads[k + 1][side]
        canvas.box(MET1, x0 - 0.115, y0 - 0.145, x1 + 0.115, y0 + 0.145)
    for (hx, hy), rise in ((heads[0][1], VREF_Y), (heads[-1][1], TRACK_R_Y)):
        canvas.box(MET1, hx - 0.115, hy, hx + 0.115, rise)
        via(canvas, hx, rise, 1, 3)
    track_east = heads[-1][1][0]

    # PARK
    park = mos(canvas, track_east + 2.0, TOP_ROW_Y, lvt, 0.42, 4)
    park_ref, park_vo = park.strips
    canvas.box(MET1, park_ref - 0.115, park.top - 0.2, park_ref + 0.115, VREF_Y)
    via(canvas, park_ref, VREF_Y, 1, 3)
    # vo drops in met3, under the tap rail.
    drop_y = TOP_ROW_Y - 0.6
    canvas.box(MET1, park_vo - 0.115, drop_y - 0.16, park_vo + 0.115, park.top - 0.2)
    via(canvas, park_vo, drop_y, 1, 3)
    canvas.box(MET3, park_vo - 0.25, VO_Y, park_vo + 0.25, drop_y)
    via(canvas, park.gates[0], CLAMP_Y, 1, 2)
    gates["clamp"].append(park.gates[0])
    tap(canvas, park.strips[0] - 0.3, TAP_HIGH_Y, park.strips[1] + 0.3, "p")
    cell_east = park.right + 1.5

    # VO
    # vo leaves the bootstrap's track east of its row and drops to its met3 line under the switch columns.
    drop_x = boot_end + 1.2
    canvas.box(MET3, min(reach["vo"]) - 0.25, BOOT_TRACKS["vo"] - 0.2, drop_x + 0.25, BOOT_TRACKS["vo"] + 0.2)
    canvas.box(MET3, drop_x - 0.25, VO_Y - 0.25, drop_x + 0.25, BOOT_TRACKS["vo"])
    canvas.box(MET3, drop_x - 0.25, VO_Y - 0.25, park_vo + 0.25, VO_Y + 0.25)
    del reach["vo"]

    # TRACKS AND LINES
    for net, xs in reach.items():
        canvas.box(MET3, min(xs) - 0.25, BOOT_TRACKS[net] - 0.2, max(xs) + 0.25, BOOT_TRACKS[net] + 0.2)
    lines = {net: BOOT_LINES[net] for net in BOOT_LINES}
    lines.update({"samp_r": SWITCH_Y - 0.4, "clamp": CLAMP_Y, "track_ref": TRACK_REF_Y})
    ends = {"samp_r": cell_east, "track_ref": cell_east}
    for net, xs in gates.items():
        x0, x1 = min(xs), max(xs + [ends.get(net, max(xs))])
        canvas.box(MET2, x0 - 0.16, lines[net] - 0.15, x1 + 0.16, lines[net] + 0.15)
    canvas.box(MET3, references["s"] - 0.25, VREF_Y - 0.2, cell_east, VREF_Y + 0.2)
    canvas.box(MET3, references["r"] - 0.25, TRACK_R_Y - 0.2, heads[-1][1][0] + 0.25, TRACK_R_Y + 0.2)

    # GROUND
    # The bottom tap row runs under everything; the bootstrap's substrate rail reaches the west wall.
    tap(canvas, -0.6, -0.2, cell_east, "p")
    canvas.box(MET1, groups[1][2], rail_y - 0.145, west, rail_y + 0.145)

    # HOLD CAPACITORS
    # Each hold is a column of its own two units. Between the columns a met4 shield on vss stands on the bottom
    # plate, from the tap row of the switches to the top of the array.
    pitch = HOLD_UNIT + MIM_GAP
    left = snap(middle - SHIELD_GAP / 2 - HOLD_UNIT)
    right = snap(middle + SHIELD_GAP / 2)
    for x0 in (left, right):
        for k in range(2):
            mim(canvas, x0, ARRAY_Y + k * pitch, HOLD_UNIT, HOLD_UNIT)
        middle_x = x0 + HOLD_UNIT / 2
        canvas.box(MET4, middle_x - 1.0, ARRAY_Y + HOLD_UNIT - TOP_INSET, middle_x + 1.0, ARRAY_Y + pitch + TOP_INSET)
    array_top = ARRAY_Y + HOLD_UNIT + pitch
    canvas.box(MET3, left - PLATE_MARGIN, ARRAY_Y - PLATE_MARGIN, right + HOLD_UNIT + PLATE_MARGIN,
               array_top + PLATE_MARGIN)
    for side, x0 in (("s", left), ("r", right)):
        strap = straps[side]
        canvas.box(MET4, strap - 0.5, HOLD_Y - 0.3, strap + 0.5, ARRAY_Y + TOP_INSET + 1.0)
    via(canvas, middle, rail_high, 1, 4, columns=2)
    canvas.box(MET4, middle - 0.6, rail_high - 0.3, middle + 0.6, array_top + PLATE_MARGIN)
    for cy in cut_row(fits(array_top - ARRAY_Y, 0.2, 0.4), 0.4, (ARRAY_Y + array_top) / 2):
        canvas.rect(VIA3, middle, cy, 0.2, 0.2)

    # PORTS
    canvas.label(MET1, "vss", 1.0, 0.005)
    canvas.label(MET2, "vdda", risers_x["vdda"], BOOT_LINES["vdda"])
    canvas.label(MET2, "samp_s", min(gates["samp_s"]), BOOT_LINES["samp_s"])
    canvas.label(MET2, "samp_sb", min(gates["samp_sb"]), BOOT_LINES["samp_sb"])
    canvas.label(MET3, "vo", drop_x, VO_Y)
    canvas.label(MET3, "vref", cell_east - 0.3, VREF_Y)
    canvas.label(MET2, "samp_r", cell_east - 0.3, lines["samp_r"])
    canvas.label(MET2, "clamp", park.gates[0], CLAMP_Y)
    canvas.label(MET2, "track_ref", cell_east - 0.3, TRACK_REF_Y)
    canvas.label(MET4, "hold_s", straps["s"], HOLD_Y + 1.5)
    canvas.label(MET4, "hold_r", straps["r"], HOLD_Y + 1.5)

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


if __name__ == "__main__":
    write(cds, sys.argv)
