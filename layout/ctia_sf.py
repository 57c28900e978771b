import sys

import klayout.db as db

from devices import (
    MET1, MET2, MET3, MET4, MIM_GAP, RING_IN, RING_OUT, SPACE, Canvas, deep_well, drop, mim, mos, mos_width,
    res_high_po, strap, tap, via, write,
)


# NETS OF THE STRIPS, WEST TO EAST
SINK_STRIPS = ["vss", "out"] * 2 + ["vss"]
FOLLOWER_STRIPS = ["out", "drain"] * 3 + ["out"]
CASCODE_STRIPS = ["drain", "vdda"] * 30 + ["drain"]

# DEEP N-WELL
WELL_GAP = 0.6  # diffusion and tap to the edge of their p-well
SPLIT = 1.5  # nwell between the two p-wells
SUBSTRATE_GAP = 3.0  # substrate devices to the nwell ring

OUT_Y, DRAIN_Y, VDDA_Y = 3.5, 7.5, 2.5  # met2 buses over the diffusions
PORT_Y = -4.0  # ends of the in and clamp lines


def sf(layout):
    canvas = Canvas(layout, "ctia_sf")
    nmos, lvt, pmos = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"
    tap_y = 7.3
    rail = tap_y + 0.205

    # SINK DIODE
    diode = mos(canvas, 0, 0, nmos, 2.8, 4, 1)
    drop(canvas, diode, ["vss", "ib_sf"], "vss", rail)
    ib_sf = diode.strips[1]
    canvas.box(MET1, ib_sf - 0.115, diode.gate_y, ib_sf + 0.115, 0.3)

    # SINK GATE FILTER
    filter_x = diode.right + 2.0
    rf1 = res_high_po(canvas, filter_x, 0.6, 0.35, 51)
    rf2 = res_high_po(canvas, filter_x + 3.0, 0.6, 0.35, 51)
    canvas.box(MET1, diode.gates[0], diode.gate_y - 0.225, rf1[0][0] + 0.115, diode.gate_y + 0.145)
    canvas.box(MET1, rf1[1][0] - 0.115, rf1[1][1] - 0.145, rf2[1][0] + 0.115, rf1[1][1] + 0.145)

    # SINK AND CLAMP
    sink = mos(canvas, rf2[0][0] + 2.2, 0, nmos, 28, 4, 4)
    strap(canvas, sink, SINK_STRIPS, {"out": OUT_Y})
    drop(canvas, sink, SINK_STRIPS, "vss", rail)
    canvas.box(MET1, rf2[0][0] - 0.115, sink.gate_y - 0.225, sink.gates[-1], sink.gate_y + 0.145)
    clamp = mos(canvas, sink.right + SPACE, 0, nmos, 1, 0.5, 1, gap=0.3)
    drop(canvas, clamp, ["out", "vss"], "vss", rail)
    clamp_out = clamp.strips[0]
    canvas.box(MET1, clamp_out - 0.115, clamp.top - 0.2, clamp_out + 0.115, OUT_Y + 0.2)
    via(canvas, clamp_out, OUT_Y, 1, 2)
    clamp_gate = clamp.gates[0]
    via(canvas, clamp_gate, clamp.gate_y, 1, 2)
    canvas.box(MET2, clamp_gate - 0.16, PORT_Y, clamp_gate + 0.16, clamp.gate_y)

    # SUBSTRATE TAPS
    tap(canvas, -0.2, tap_y, diode.right + 0.2, "p")
    tap(canvas, sink.strips[0] - 0.3, tap_y, clamp.right + 0.2, "p")
    for x in (diode.strips[0], sink.strips[0]):
        via(canvas, x, rail, 1, 2)
    canvas.box(MET2, diode.strips[0] - 0.16, rail - 0.16, sink.strips[0] + 0.16, rail + 0.16)

    # DEEP N-WELL
    # The follower and the cascode each sit in a p-well of their own, the holes of one nwell ring on vdda. The ring
    # is widened at the top for the cascode gate's set switches and the well's n-tap row.
    well_x = clamp.right + SUBSTRATE_GAP + RING_OUT
    hole_bottom, hole_top = -1.2, 11.2
    follower_x = well_x + RING_IN + WELL_GAP
    follower_hole = (well_x + RING_IN, follower_x + mos_width(0.9, 6) + WELL_GAP)
    cascode_x = follower_hole[1] + SPLIT + WELL_GAP
    cascode_hole = (follower_hole[1] + SPLIT, cascode_x + mos_width(0.15, 60) + WELL_GAP)
    switch_y = hole_top + 0.9
    well_tap_y = switch_y + 0.72
    well_rail = well_tap_y + 0.205
    well_top = well_tap_y + 0.41 + 0.3
    well_right = cascode_hole[1] + RING_IN
    well_bottom = hole_bottom - RING_IN
    deep_well(canvas, well_x, well_bottom, well_right, well_top,
              [(x0, hole_bottom, x1, hole_top) for x0, x1 in (follower_hole, cascode_hole)])
    ring_top = well_top + RING_OUT
    tap(canvas, well_x + 0.3, well_tap_y, well_right - 0.3, "n")

    # FOLLOWER
    follower = mos(canvas, follower_x, 0, lvt, 60, 0.9, 6)
    strap(canvas, follower, FOLLOWER_STRIPS, {"out": OUT_Y, "drain": DRAIN_Y})
    canvas.box(MET2, sink.strips[1], OUT_Y - 0.16, follower.strips[0], OUT_Y + 0.16)
    body_rail = tap(canvas, follower.strips[0] - 0.3, follower.top + 0.3, follower.right + 0.2, "p")
    body = follower.strips[0]
    canvas.box(MET1, body - 0.115, follower.top - 0.2, body + 0.115, body_rail)  # p-well to out
    in_x = follower.gates[0]
    via(canvas, in_x, follower.gate_y, 1, 2)
    canvas.box(MET2, in_x - 0.16, PORT_Y, in_x + 0.16, follower.gate_y)

    # DRAIN CASCODE
    cascode = mos(canvas, cascode_x, 0, lvt, 600, 0.15, 60, above=range(60))
    strap(canvas, cascode, CASCODE_STRIPS, {"drain": DRAIN_Y, "vdda": VDDA_Y})
    canvas.box(MET2, follower.strips[-2], DRAIN_Y - 0.16, cascode.strips[0], DRAIN_Y + 0.16)
    cascode_rail = tap(canvas, cascode.strips[0] - 0.3, -0.71, cascode.right + 0.2, "p")
    drop(canvas, cascode, CASCODE_STRIPS, "drain", cascode_rail)
    riser = cascode.right + 0.4
    canvas.box(MET2, cascode.strips[1], VDDA_Y - 0.16, riser + 0.16, VDDA_Y + 0.16)
    canvas.box(MET2, riser - 0.16, VDDA_Y, riser + 0.16, well_rail)
    via(canvas, riser, well_rail, 1, 2)

    # CASCODE GATE SET SWITCHES
    switch_x = cascode_x + 1.0
    controls = {}
    for name in ("clampb", "sampb", "trackb"):
        switch = mos(canvas, switch_x, switch_y, pmos, 0.42, 1, 1, gap=0.3)
        drop(canvas, switch, ["vdda", "cgate"], "vdda", well_rail)
        drain = switch.strips[1]
        canvas.box(MET1, drain - 0.115, cascode.upper_y, drain + 0.115, switch.top - 0.2)
        gate = switch.gates[0]
        via(canvas, gate, switch.gate_y, 1, 2)
        canvas.box(MET2, gate - 0.16, switch.gate_y, gate + 0.16, ring_top + 1.0)
        controls[name] = gate
        switch_x = switch.right + SPACE

    # CAPACITORS
    cap_y = ring_top + 1.5
    filter_cap, cascode_cap = 49.85, 31.47
    mim(canvas, 0, cap_y, filter_cap, filter_cap)
    cascode_cap_x = filter_cap + MIM_GAP
    mim(canvas, cascode_cap_x, cap_y, cascode_cap, cascode_cap)
    canvas.box(MET3, filter_cap, cap_y + 2.0, cascode_cap_x, cap_y + 6.0)  # bottom plates joined on vss
    sink_x = rf2[0][0] + 1.3
    via(canvas, sink_x, sink.gate_y, 1, 4)
    canvas.box(MET4, sink_x - 0.5, sink.gate_y, sink_x + 0.5, cap_y + 1.0)
    ground_x = sink.strips[2]
    via(canvas, ground_x, rail, 1, 3)
    canvas.box(MET3, ground_x - 0.3, rail, ground_x + 0.3, cap_y)
    cgate_x = cascode.gates[40]
    via(canvas, cgate_x, cascode.upper_y, 1, 4)
    canvas.box(MET4, cgate_x - 0.5, cascode.upper_y, cgate_x + 0.5, cap_y + 1.0)

    # PORTS
    canvas.label(MET1, "vdda", well_x + 1.0, well_rail)
    canvas.label(MET1, "vss", diode.strips[0], rail)
    canvas.label(MET2, "in", in_x, PORT_Y + 0.2)
    canvas.label(MET2, "out", follower.strips[0], OUT_Y)
    canvas.label(MET1, "ib_sf", ib_sf, diode.gate_y)
    canvas.label(MET1, "sink", sink.gates[0], sink.gate_y)
    canvas.label(MET2, "clamp", clamp_gate, PORT_Y + 0.2)
    for name, x in controls.items():
        canvas.label(MET2, name, x, ring_top + 0.8)

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


if __name__ == "__main__":
    write(sf, sys.argv)
