import sys

import klayout.db as db

from devices import MET1, MET2, MET3, NWELL, Canvas, mos, snap, tap, via, write

# COLUMNS
# West to east, each an nmos below and a pmos above whose drains meet: (nmos, pmos, drain net).
# A device is (model, w, l, gate net).
COLUMNS = [
    (("nfet_01v8", 0.42, 0.35, "in"), ("pfet_01v8", 0.84, 0.35, "in"), "inb"),
    (("nfet_01v8", 1.5, 0.35, "in"), ("pfet_01v8", 0.42, 1, "xb"), "x"),
    (("nfet_01v8", 1.5, 0.35, "inb"), ("pfet_01v8", 0.42, 1, "x"), "xb"),
    (("nfet_01v8", 0.75, 0.35, "x"), ("pfet_01v8", 1.5, 0.35, "x"), "out"),
    (("nfet_01v8", 0.75, 0.35, "xb"), ("pfet_01v8", 1.5, 0.35, "xb"), "outb"),
]
DRAIN_X = [1.0, 4.8, 7.0, 9.2, 11.4]  # the first column sits in its own vddd well, the rest share vdda's
SPINE_X = {"in": -0.6, "inb": DRAIN_X[0], "x": DRAIN_X[1], "xb": DRAIN_X[2]}  # met3, rising from the gate rows
LOW_TRACKS = ["in", "inb", "x", "xb"]  # met2 under the nmos gates, north to south
HIGH_TRACKS = ["in", "xb", "x"]  # met2 over the pmos gates, south to north
TRACK_PITCH = 0.6


def place(canvas, device, drain_x, y, above):
    """Draws a one-finger device whose drain strip falls on drain_x, its source to the west."""
    model, w, l, _ = device
    pitch = snap(l + 2 * 0.055 + 0.17)
    return mos(canvas, snap(drain_x - pitch - 0.145), y, model, w, l, 1, above=(0,) if above else ())


def level_shifter(layout):
    canvas = Canvas(layout, "ctia_ls")
    low_tap_y = 1.5 + 0.3
    well_y = low_tap_y + 0.41 + 0.6
    high_tap_y = well_y + 0.3
    pmos_y = high_tap_y + 0.41 + 0.5

    # DEVICES
    nmos_row, pmos_row = [], []
    for (nmos, pmos, _), drain_x in zip(COLUMNS, DRAIN_X):
        nmos_row.append(place(canvas, nmos, drain_x, 1.5 - nmos[1], above=False))
        pmos_row.append(place(canvas, pmos, drain_x, pmos_y, above=True))

    # RAILS AND WELLS
    west, east = nmos_row[0].strips[0] - 0.5, nmos_row[-1].right + 0.3
    low_rail = tap(canvas, west, low_tap_y, east, "p")
    split = pmos_row[0].right + 0.35  # vddd's well ends here, vdda's starts 1.4 further east
    vddd_rail = tap(canvas, west, high_tap_y, split - 0.3, "n")
    vdda_rail = tap(canvas, split + 1.7, high_tap_y, east, "n")
    top = max(device.upper_y for device in pmos_row) + 0.4
    canvas.box(NWELL, west - 0.3, well_y, split, top)
    canvas.box(NWELL, split + 1.4, well_y, east + 0.3, top)

    # SOURCES AND DRAINS
    for column, (nmos, pmos) in enumerate(zip(nmos_row, pmos_row)):
        source, drain = nmos.strips
        canvas.box(MET1, source - 0.115, nmos.top - 0.2, source + 0.115, low_rail)
        source = pmos.strips[0]
        canvas.box(MET1, source - 0.115, vdda_rail, source + 0.115, pmos_y + 0.2)
        via(canvas, drain, nmos.top - 0.2, 1, 2)
        via(canvas, drain, pmos_y + 0.2, 1, 2)
        canvas.box(MET2, drain - 0.15, nmos.top - 0.2, drain + 0.15, pmos_y + 0.2)

    # GATE TRACKS
    # Each net's met3 spine joins its met2 track under the nmos row to its track over the pmos row, and its drains.
    gate_bottom = min(device.gate_y for device in nmos_row)
    low_y = {net: gate_bottom - 0.7 - TRACK_PITCH * k for k, net in enumerate(LOW_TRACKS)}
    gate_top = max(device.upper_y for device in pmos_row)
    high_y = {net: gate_top + 0.7 + TRACK_PITCH * k for k, net in enumerate(HIGH_TRACKS)}
    reach = {}
    for device, (nmos, pmos, _) in zip(nmos_row, COLUMNS):
        net = nmos[3]
        gx = device.gates[0]
        canvas.box(MET1, gx - 0.115, low_y[net], gx + 0.115, device.gate_y)
        via(canvas, gx, low_y[net], 1, 2)
        reach.setdefault(("low", net), []).append(gx)
    for device, (nmos, pmos, _) in zip(pmos_row, COLUMNS):
        net = pmos[3]
        gx = device.gates[0]
        canvas.box(MET1, gx - 0.115, device.upper_y, gx + 0.115, high_y[net])
        via(canvas, gx, high_y[net], 1, 2)
        reach.setdefault(("high", net), []).append(gx)
    for net, spine_x in SPINE_X.items():
        ys = [y for side, y in (("low", low_y.get(net)), ("high", high_y.get(net))) if (side, net) in reach]
        for side, tracks in (("low", low_y), ("high", high_y)):
            if (side, net) in reach:
                xs = reach[(side, net)] + [spine_x]
                canvas.box(MET2, min(xs) - 0.16, tracks[net] - 0.15, max(xs) + 0.16, tracks[net] + 0.15)
                via(canvas, spine_x, tracks[net], 2, 3, landing=True)
        if net != "in":
            drain_y = (nmos_row[0].top + pmos_y) / 2
            via(canvas, spine_x, drain_y, 2, 3, landing=True)
            ys.append(drain_y)
        canvas.box(MET3, spine_x - 0.15, min(ys) - 0.15, spine_x + 0.15, max(ys) + 0.15)
    canvas.box(MET3, SPINE_X["in"] - 1.0, low_y["in"] - 0.15, SPINE_X["in"], low_y["in"] + 0.15)

    # PORTS
    canvas.label(MET3, "in", SPINE_X["in"] - 0.8, low_y["in"])
    for column, net in ((3, "out"), (4, "outb")):
        canvas.label(MET2, net, DRAIN_X[column], (nmos_row[column].top + pmos_y) / 2)
    canvas.label(MET1, "vss", west + 0.3, low_rail)
    canvas.label(MET1, "vddd", west + 0.3, vddd_rail)
    canvas.label(MET1, "vdda", east - 0.3, vdda_rail)

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


if __name__ == "__main__":
    write(level_shifter, sys.argv)
