import klayout.db as db

from devices import DIFF, DNWELL, NWELL, POLY, TAP

# P-WELL TO DEEP N-WELL JUNCTION
# The kit's pw2dn diode at tt: zero-bias capacitance, grading coefficient and built-in potential, of its bottom in
# fF/um2 and of its sidewall in fF/um.
BOTTOM = (0.3824, 0.33982, 0.58758)
SIDEWALL = (0.3743, 0.23357, 0.5348)
VDDA = 1.8
LEVEL = {"out": 0.63, "drain": 1.4, "vss": 0.0}  # of each well's net at tt, the output in the middle of its swing

# Magic counts 0.12 fF/um2 between a p-well and the dnwell, over the p-well that it reads from the GDS: taps and
# diffusions outside nwell, grown by 0.13 um and closed over gaps under 0.84 um.
MAGIC_AREA_CAP = 0.12
MAGIC_GROW, MAGIC_CLOSE = 130, 420  # nm


def junction(area, perimeter, reverse):
    """Capacitance in fF of a p-well's junction to the dnwell under it, at a reverse bias in V."""
    return sum(size * c0 * (1 + reverse / built_in) ** -grading
               for size, (c0, grading, built_in) in ((area, BOTTOM), (perimeter, SIDEWALL)))


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def wells(gds):
    """Each p-well in a dnwell: its area and perimeter in um, the area that Magic reads as p-well, and the size
    (l, w) of the transistor gates in it."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    nwell = region(layout, cell, NWELL)
    active = region(layout, cell, DIFF) + region(layout, cell, TAP)
    magic = (active - nwell).sized(MAGIC_GROW).sized(MAGIC_CLOSE).sized(-MAGIC_CLOSE)
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    found = []
    for hole in (region(layout, cell, DNWELL) - nwell).each():
        inside = db.Region(hole)
        sizes = set()
        for gate in (gates & inside).each():
            box = gate.bbox()
            sizes.add((box.width() / 1000, box.height() / 1000))
        found.append((hole.area() / 1e6, hole.perimeter() / 1e3, (magic & inside).area() / 1e6, sizes))
    return found


def bodies(netlist):
    """Body net of each transistor size (l, w) in Magic's netlist."""
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if model is None or "fet" not in words[model]:
            continue
        values = dict(word.split("=") for word in words[model + 1:] if "=" in word)
        found.setdefault((float(values["l"]), float(values["w"])), set()).add(words[model - 1])
    return found


def junctions(gds, netlist):
    """Lines that put the kit's junction of every p-well in a dnwell in place of Magic's estimate of it."""
    body = bodies(netlist)
    lines = []
    for area, perimeter, magic_area, sizes in wells(gds):
        nets = set().union(*(body.get(size, set()) for size in sizes))
        if len(nets) != 1:
            raise SystemExit(f"ctia_sf_wells: a p-well of {area:.1f} um2 has bodies {sorted(nets)}")
        net = nets.pop()
        if net not in LEVEL:
            raise SystemExit(f"ctia_sf_wells: no level known for the p-well on {net}")
        reverse = VDDA - LEVEL[net]
        kit, counted = junction(area, perimeter, reverse), MAGIC_AREA_CAP * magic_area
        lines.append(f"* p-well on {net}: {area:.1f} um2, {perimeter:.1f} um, {reverse:.2f} V reverse, kit {kit:.1f} fF, "
                     f"Magic {counted:.1f} fF")
        lines.append(f"Cpw_{net} {net} vdda {kit - counted:.2f}f")
    return lines
