import sys

import klayout.db as db

from devices import (
    LICON_SIZE, MET1, MET2, MET3, MET4, MET5, MIM_GAP, NWELL, PLATE_MARGIN, VIA4, Canvas, mim, mim_tie,
    mos, riser, snap, tap, via, write,
)


# BANK
SUB_UNIT = 15.66  # 0.5 pF cap_mim_m3_1
GAP_X, GAP_Y = MIM_GAP, 2.4  # capm to capm; the tab below each plate takes 0.5 of GAP_Y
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
                riser(canvas, sx, device.top + 0.35, track_y[net])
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


if __name__ == "__main__":
    write(bank, sys.argv)
