import sys

import klayout.db as db

from devices import MET1, MET2, MET3, NWELL, SPACE, Canvas, drop, dummy, mos, mos_width, res_high_po, strap, tap, via, write


# MIRROR ARRAY
# Two rows of fifteen W 4 L 4 units, each drain strip shared by the two units beside it. Every output of channel a
# sits at the point reflection of its channel b copy about the array centre. The single Mp1 and Mp2 units take the
# row ends, where a drain strip has one unit only.
# lower row, units west to east: Mp1, out a x2, sf_s b x2, ota a x2, Mp2 x2, sf_r b x2, out a x2, Mp1 x2
# upper row: Mp1 x2, out b x2, sf_r a x2, Mp2 x2, ota b x2, sf_s a x2, out b x2, Mp2
LOWER_STRIPS = [
    "vbn", "vdda", "ib_out", "vdda", "ib_sf_s_b", "vdda", "ib_ota", "vdda",
    "vbp", "vdda", "ib_sf_r_b", "vdda", "ib_out", "vdda", "vbn", "vdda",
]
UPPER_STRIPS = [
    "vdda", "vbn", "vdda", "ib_out_b", "vdda", "ib_sf_r", "vdda", "vbp",
    "vdda", "ib_ota_b", "vdda", "ib_sf_s", "vdda", "ib_out_b", "vdda", "vbp",
]
LOWER_BUSES = ["ib_ota", "ib_sf_s_b", "ib_sf_r_b", "ib_out", "vbn"]  # met2 over the row, bottom first
UPPER_BUSES = ["vbn", "ib_sf_r", "ib_ota_b", "ib_sf_s", "ib_out_b"]
UNITS = 15
BUS_PITCH = 0.7
ARRAY_X = 20.0

# ROUTING CHANNEL
# met2 tracks between the NMOS row and the start-up PMOS row, bottom first
TRACKS = ["vbp", "sx", "vbn", "bias_enb", "bias_en"]
TRACK_Y, TRACK_PITCH = 3.8, 0.7

# RESISTOR STRING
RES_W, RES_L = 0.69, 18.7
RES_PITCH = 3.0

# START-UP AND POWER-DOWN NMOS
STARTUP_NMOS = [("vbn", "bias_enb", 0.5), ("sx", "vbn", 8), ("vbp", "sx", 2), ("sx", "bias_enb", 0.5)]  # drain, gate, L


def bias(layout):
    canvas = Canvas(layout, "ctia_bias")
    nmos, pmos, lvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
    track_y = {net: TRACK_Y + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
    landings = {net: [] for net in TRACKS}
    rail = 0.205
    nmos_y, ns_y = 1.6, 1.0
    small_y = 7.6
    middle_tap_y = small_y + 0.42 + 0.59
    lower_y = middle_tap_y + 1.0
    upper_y = lower_y + 4.8
    top_tap_y = upper_y + 4.59
    middle_rail, top_rail = middle_tap_y + 0.205, top_tap_y + 0.205

    # RESISTOR STRING
    # R4 to R1 west to east, joined head to head, with R1's foot on ns beside the core.
    res_y = 2.6
    heads = [res_high_po(canvas, 0.3 + k * RES_PITCH, res_y, RES_W, RES_L) for k in range(4)]
    for (west, east), side in zip(zip(heads, heads[1:]), (1, 0, 1)):
        (x0, y0), (x1, _) = west[side], east[side]
        canvas.box(MET1, x0 - 0.115, y0 - 0.145, x1 + 0.115, y0 + 0.145)
    ground_head, ns_head = heads[0][0], heads[-1][0]

    # CORE NMOS
    # Mn2 as two pairs on either side of Mn1, with a dummy at each end. The gates join in met1 above.
    x = 12.0
    core_west = x
    dummy(canvas, x, nmos_y, nmos, 1, 2, rail)
    x += mos_width(2) + SPACE
    pair_west = mos(canvas, x, nmos_y, nmos, 2, 2, 2, above=(0, 1))
    x = pair_west.right + SPACE
    mn1 = mos(canvas, x, nmos_y, nmos, 1, 2, 1, above=(0,))
    x = mn1.right + SPACE
    pair_east = mos(canvas, x, nmos_y, nmos, 2, 2, 2, above=(0, 1))
    x = pair_east.right + SPACE
    dummy(canvas, x, nmos_y, nmos, 1, 2, rail)
    vbn_line = mn1.upper_y
    canvas.box(MET1, pair_west.gates[0] - 0.115, vbn_line - 0.145, pair_east.gates[-1] + 0.115, vbn_line + 0.225)
    drain, source = mn1.strips
    canvas.box(MET1, drain - 0.115, mn1.top - 0.3, drain + 0.115, vbn_line)
    canvas.box(MET1, source - 0.115, rail, source + 0.115, mn1.top - 0.2)
    canvas.box(MET1, mn1.gates[0] - 0.115, vbn_line, mn1.gates[0] + 0.115, track_y["vbn"])
    landings["vbn"].append(mn1.gates[0])
    ns_strips, met2_risers = [], []
    for pair in (pair_west, pair_east):
        west_ns, middle, east_ns = pair.strips
        via(canvas, middle, nmos_y + 0.5, 1, 2)
        canvas.box(MET2, middle - 0.16, nmos_y + 0.5, middle + 0.16, track_y["vbp"])
        landings["vbp"].append(middle)
        met2_risers.append(middle)
        for sx in (west_ns, east_ns):
            canvas.box(MET1, sx - 0.115, ns_y, sx + 0.115, pair.top - 0.2)
            via(canvas, sx, ns_y, 1, 2)
            ns_strips.append(sx)
    via(canvas, *ns_head, 1, 2)
    canvas.box(MET2, ns_head[0] - 0.16, ns_y, ns_head[0] + 0.16, ns_head[1])
    canvas.box(MET2, ns_head[0] - 0.16, ns_y - 0.16, ns_strips[-1] + 0.16, ns_y + 0.16)

    # START-UP AND POWER-DOWN PMOS
    # Mst0 feeds the Mst1 chain at diffusion level, and the chain's three L 20 units share one diffusion.
    mst0 = mos(canvas, ARRAY_X, small_y, pmos, 0.42, 0.5, 1, gap=0.3)
    chain = mos(canvas, mst0.right + SPACE, small_y, lvt, 1.26, 20, 3)
    moffp = mos(canvas, chain.right + SPACE, small_y, pmos, 0.42, 0.5, 1, gap=0.3)
    drop(canvas, mst0, ["vdda", "sp"], "vdda", middle_rail)
    drop(canvas, moffp, ["vdda", "vbp"], "vdda", middle_rail)
    canvas.box(MET1, mst0.strips[1] - 0.115, small_y + 0.05, chain.strips[0] + 0.115, small_y + 0.37)
    descents = [
        (mst0.gates[0], mst0.gate_y, "bias_enb"),
        (chain.gates[0], chain.gate_y, "vbn"),
        (chain.strips[-1], small_y + 0.2, "sx"),
        (moffp.gates[0], moffp.gate_y, "bias_en"),
        (moffp.strips[1], small_y + 0.2, "vbp"),
    ]
    for dx, dy, net in descents:
        canvas.box(MET1, dx - 0.115, track_y[net], dx + 0.115, dy)
        landings[net].append(dx)

    # START-UP AND POWER-DOWN NMOS
    # Mst2, Mst3, Moffn and Moffs raise drain and gate in met1 to their tracks and drop the source to the rail.
    # They sit under the east end of the Mst1 chain to keep sx short, because each fF on sx delays the start-up.
    group = sum(mos_width(l, gap=0.3) + SPACE for _, _, l in STARTUP_NMOS) - SPACE
    x = chain.strips[-1] - 0.6 - group
    for drain_net, gate_net, l in STARTUP_NMOS:
        device = mos(canvas, x, nmos_y, nmos, 0.42, l, 1, gap=0.3, above=(0,))
        source, drain = device.strips
        canvas.box(MET1, source - 0.115, rail, source + 0.115, device.top - 0.2)
        canvas.box(MET1, drain - 0.115, device.top - 0.2, drain + 0.115, track_y[drain_net])
        gate = device.gates[0]
        canvas.box(MET1, gate - 0.115, device.upper_y, gate + 0.115, track_y[gate_net])
        landings[drain_net].append(drain)
        landings[gate_net].append(gate)
        x = device.right + SPACE
    nmos_east = x - SPACE
    tap(canvas, core_west - 0.4, 0, nmos_east + 0.2, "p")
    canvas.box(MET1, ground_head[0] - 0.115, rail - 0.145, core_west, rail + 0.145)
    canvas.box(MET1, ground_head[0] - 0.115, rail, ground_head[0] + 0.115, ground_head[1])

    # MIRROR ARRAY
    array_width = mos_width(4, UNITS)
    west_dummy_x = ARRAY_X - SPACE - mos_width(4)
    east_dummy_x = ARRAY_X + array_width + SPACE
    lower = mos(canvas, ARRAY_X, lower_y, pmos, 4 * UNITS, 4, UNITS, above=range(UNITS))
    upper = mos(canvas, ARRAY_X, upper_y, pmos, 4 * UNITS, 4, UNITS)
    gate_strap = lower.upper_y
    canvas.box(MET1, lower.strips[0] - 0.115, gate_strap - 0.225, lower.strips[-1] + 0.115, gate_strap + 0.225)
    drop(canvas, lower, LOWER_STRIPS, "vdda", middle_rail)
    drop(canvas, upper, UPPER_STRIPS, "vdda", top_rail)
    for sx, net in zip(lower.strips, LOWER_STRIPS):
        if net == "vbp":
            canvas.box(MET1, sx - 0.115, lower.top - 0.3, sx + 0.115, gate_strap)
    for sx, net in zip(upper.strips, UPPER_STRIPS):
        if net == "vbp":
            canvas.box(MET1, sx - 0.115, gate_strap, sx + 0.115, upper_y + 0.3)
    strap(canvas, lower, LOWER_STRIPS, {net: lower_y + 0.6 + BUS_PITCH * k for k, net in enumerate(LOWER_BUSES)})
    strap(canvas, upper, UPPER_STRIPS, {net: upper_y + 0.6 + BUS_PITCH * k for k, net in enumerate(UPPER_BUSES)})

    # ARRAY DUMMIES
    # The lower dummy's gate contact serves the upper one too, and both tie their strips to the rails in met1, which
    # also joins the two n-well rails.
    for dummy_x in (west_dummy_x, east_dummy_x):
        dummy(canvas, dummy_x, lower_y, pmos, 4, 4, middle_rail)
        top_dummy = mos(canvas, dummy_x, upper_y, pmos, 4, 4, 1)
        for sx in top_dummy.strips:
            canvas.box(MET1, sx - 0.115, gate_strap, sx + 0.115, top_rail)

    # OUTPUTS AND VBN
    # Outputs run east past the dummy to their labels. vbn runs west, joins the two rows and drops in met3.
    east_end = east_dummy_x + mos_width(4) + 1.0
    riser_x = west_dummy_x - 1.0
    outputs = {}
    for device, nets, buses, y0 in ((lower, LOWER_STRIPS, LOWER_BUSES, lower_y), (upper, UPPER_STRIPS, UPPER_BUSES, upper_y)):
        for k, net in enumerate(buses):
            y = y0 + 0.6 + BUS_PITCH * k
            last = max(sx for sx, name in zip(device.strips, nets) if name == net)
            first = min(sx for sx, name in zip(device.strips, nets) if name == net)
            if net == "vbn":
                canvas.box(MET2, riser_x - 0.16, y - 0.16, first, y + 0.16)
                continue
            canvas.box(MET2, last, y - 0.16, east_end, y + 0.16)
            outputs[net] = y
    vbn_low = lower_y + 0.6 + BUS_PITCH * LOWER_BUSES.index("vbn")
    vbn_high = upper_y + 0.6 + BUS_PITCH * UPPER_BUSES.index("vbn")
    canvas.box(MET2, riser_x - 0.16, vbn_low, riser_x + 0.16, vbn_high)
    via(canvas, riser_x, vbn_low, 2, 3)
    canvas.box(MET3, riser_x - 0.3, track_y["vbn"], riser_x + 0.3, vbn_low)
    via(canvas, riser_x, track_y["vbn"], 2, 3)
    landings["vbn"].append(riser_x)
    vbp_x = lower.gates[0]
    via(canvas, vbp_x, gate_strap, 1, 3)
    canvas.box(MET3, vbp_x - 0.3, track_y["vbp"], vbp_x + 0.3, gate_strap)
    via(canvas, vbp_x, track_y["vbp"], 2, 3)
    landings["vbp"].append(vbp_x)

    tap(canvas, west_dummy_x - 0.2, middle_tap_y, east_dummy_x + mos_width(4) + 0.2, "n")
    tap(canvas, west_dummy_x - 0.2, top_tap_y, east_dummy_x + mos_width(4) + 0.2, "n")
    canvas.box(NWELL, west_dummy_x - 0.6, small_y - 0.6, east_dummy_x + mos_width(4) + 0.6, top_tap_y + 0.71)

    # TRACKS
    # Landings from met1 take a via, while the met2 and met3 risers bring their own.
    risers = set(met2_risers) | {riser_x, vbp_x}
    for net, xs in landings.items():
        y = track_y[net]
        for lx in xs:
            if lx not in risers:
                via(canvas, lx, y, 1, 2)
        canvas.box(MET2, min(xs) - 0.16, y - 0.16, max(xs) + 0.16, y + 0.16)

    # PORTS
    canvas.label(MET1, "vss", core_west + 0.5, rail)
    canvas.label(MET1, "vdda", west_dummy_x + 0.5, top_rail)
    canvas.label(MET2, "bias_en", min(landings["bias_en"]), track_y["bias_en"])
    canvas.label(MET2, "bias_enb", min(landings["bias_enb"]), track_y["bias_enb"])
    for net, y in outputs.items():
        canvas.label(MET2, net, east_end - 0.3, y)

    box = canvas.cell.bbox()
    canvas.cell.transform(db.Trans(-box.left, -box.bottom))
    return canvas.cell


if __name__ == "__main__":
    write(bias, sys.argv)
