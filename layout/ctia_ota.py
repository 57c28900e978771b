import sys

import klayout.db as db

from devices import (
    MET1, MET2, MET3, MET4, MIM_GAP, NWELL, PLATE_MARGIN, SPACE, SPLIT_CONTACT, TOP_INSET, Canvas, drop, dummy,
    mim, mos, mos_width, res_high_po, snap, strap, tap, via, write,
)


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
START_X, START_Y = 86.0, 18.0  # start switches and park east of the sink diode, beside the filter
START_OUT_Y = 16.2  # out's met2 from the Miller strap, above the sink rows
PARK_LINE_Y = -0.3
INP_LINE_Y = -0.9
INP_OFFSET = 1.5  # inp's turn down, west of the input lines' ends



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
    pitch = MILLER_UNIT + MIM_GAP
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


if __name__ == "__main__":
    write(ota, sys.argv)
