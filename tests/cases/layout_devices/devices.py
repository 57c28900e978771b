import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "layout"))
from devices import MET1, MET2, MET3, MET4, NWELL, Canvas, mim, mos, res_high_po, snap, tap, via  # noqa: E402

# DEVICES UNDER TEST
NMOS = {  # model, w, l, nf
    "pair": ("nfet_01v8_lvt", 50, 2, 5),
    "sink": ("nfet_01v8", 2, 4, 1),
    "small": ("nfet_01v8_lvt", 0.42, 0.15, 1),
}
PMOS = {
    "load": ("pfet_01v8", 8, 1, 2),
    "driver": ("pfet_01v8", 160, 0.5, 32),
    "switch": ("pfet_01v8_lvt", 2, 0.35, 1),
}
RESISTORS = {"filter": (0.35, 51), "null": (1, 8.2)}  # w, l


def row(canvas, devices, x):
    """Draws devices west to east from x, each with its sources and drains joined in met2 above it."""
    top = 0
    for name, (model, w, l, nf) in devices.items():
        device = mos(canvas, x, 0, model, w, l, nf)
        for parity, (rise, net) in enumerate(((0.6, "s"), (1.3, "d"))):
            xs = device.strips[parity::2]
            y = device.top + rise
            for sx in xs:
                canvas.box(MET1, sx - 0.115, device.top - 0.2, sx + 0.115, y + 0.16)
                via(canvas, sx, y, 1, 2)
            canvas.box(MET2, xs[0] - 0.16, y - 0.16, xs[-1] + 0.16, y + 0.16)
            canvas.label(MET2, f"{name}_{net}", xs[0], y)
        canvas.label(MET1, f"{name}_g", device.gates[0], device.gate_y)
        top = max(top, device.top)
        x = device.right + 1.0
    return x - 1.0, top


def devices(layout):
    canvas = Canvas(layout, "ctia_devices")

    # TRANSISTORS
    nmos_end, nmos_top = row(canvas, NMOS, 0)
    start = nmos_end + 1.5
    end, pmos_top = row(canvas, PMOS, start)
    tap_y = snap(max(nmos_top, pmos_top) + 2.0)
    canvas.label(MET1, "vss", 0.5, tap(canvas, -0.2, tap_y, nmos_end + 0.2, "p"))
    canvas.box(NWELL, start - 0.6, -0.8, end + 0.6, tap_y + 0.81)
    canvas.label(MET1, "vdda", start + 0.5, tap(canvas, start - 0.2, tap_y, end + 0.2, "n"))

    # RESISTORS AND MIM
    x = end + 3
    for name, (w, l) in RESISTORS.items():
        for (hx, hy), side in zip(res_high_po(canvas, x, 0, w, l), "ab"):
            canvas.label(MET1, f"{name}_{side}", hx, hy)
        x += 3
    mim(canvas, x, 0, 22.4, 22.4, tabs=[(x, x + 22.4)])
    canvas.label(MET4, "miller_top", x + 11.2, 11.2)
    canvas.label(MET3, "miller_bottom", x + 11.2, -0.35)
    return canvas.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    devices(layout)
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "ctia_devices.gds"))
