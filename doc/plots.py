"""Writes the datasheet's PNG plots from fresh runs at tt and the drawn core's picture: python3 doc/plots.py."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.loop import loop_gain, read_probe  # noqa: E402
from measure.noise import Breakdown, estimate, path_densities  # noqa: E402
from measure.table import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
CONFIG = "signoff/ctia.toml"
READ_SIGNALS = "v(xdut.vo) v(xdut.hold_r) v(xdut.hold_s) v(out_r) v(out_s) v(rst) v(samp_r) v(samp_s) v(eor)"


def simulate(bench, *extra):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", *extra], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)


def read_waveforms():
    """Reruns the deck of the read bench up to the first read's end, writing the waveforms."""
    simulate("read")
    folder = RUNS / "ctia.sim.read" / "spec" / "read" / "tt"
    deck = (folder / "run.sp").read_text()
    deck = deck.replace("save v(pd)", "save v(xdut.vo) v(pd)", 1)
    deck, count = re.subn(r"^tran 20n 272u 0 50n$",
                          "tran 20n 142u 0 50n\nset wr_singlescale\nset wr_vecnames\n"
                          f"wrdata plot_read.txt {READ_SIGNALS}\nquit", deck, flags=re.M)
    if count != 1:
        raise SystemExit("plots: the read deck has no transient line to cut")
    (folder / "plot_read.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "plot_read.sp"], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    names, rows = read_table(folder / "plot_read.txt")
    return names, np.asarray(rows)


def plot_read(path):
    names, data = read_waveforms()
    time = data[:, 0] * 1e6
    column = {name: index for index, name in enumerate(names)}
    figure, (analog, strobes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5),
                                             gridspec_kw={"height_ratios": [3, 1.3]})
    for name, label in (("v(xdut.vo)", "vo"), ("v(xdut.hold_s)", "hold_s"), ("v(xdut.hold_r)", "hold_r"),
                        ("v(out_s)", "out_s"), ("v(out_r)", "out_r")):
        analog.plot(time, data[:, column[name]], label=label)
    analog.set_ylabel("V")
    analog.legend(loc="upper left", ncol=5, fontsize=8)
    analog.grid(alpha=0.3)
    for offset, (name, label) in enumerate((("v(rst)", "rst"), ("v(samp_r)", "samp_r"), ("v(samp_s)", "samp_s"),
                                            ("v(eor)", "eor"))):
        strobes.plot(time, data[:, column[name]] / 1.8 * 0.8 + 1.0 * (3 - offset), label=label)
    strobes.set_yticks([3.4, 2.4, 1.4, 0.4], ["rst", "samp_r", "samp_s", "eor"])
    strobes.set_xlabel("time (us)")
    strobes.grid(alpha=0.3)
    analog.set_title("One read at tt: 12 nA for 100 us on 2 pF with CDS (extracted core)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_noise(path):
    simulate("noise", "--at", "temp=125")
    folder = RUNS / "ctia.sim.noise" / "spec" / "noise" / "tt_temp_125.0"
    open_run = Breakdown(folder / "noise_open_2p.txt")
    paths = estimate(open_run, Breakdown(folder / "noise_reset_2p.txt"), 100e-6)
    density = path_densities(open_run)
    freq = open_run.freq
    upstream = np.sqrt(density["amplifier"] ** 2 + density["detector"] ** 2)
    # Above 1/T the weight's mean of 2 is drawn, since the log grid samples its oscillation at random.
    weight = np.where(freq < 1e4, 4.0 * np.sin(np.pi * freq * 100e-6) ** 2, 2.0)
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.loglog(freq, upstream, label="upstream of the holds")
    axis.loglog(freq, np.maximum(upstream * np.sqrt(weight), 1e-12), label="upstream, weighted by the CDS difference")
    axis.loglog(freq, density["follower_s"], label="out_s follower path")
    axis.loglog(freq, density["follower_r"], label="out_r follower path")
    axis.set_ylim(1e-9, 1e-4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("V/sqrt(Hz) at out_s - out_r")
    on, off = (np.sqrt(paths[mode]) * 1e6 for mode in ("cds_on", "cds_off"))
    axis.set_title(f"Noise by path, 2 pF, tt, 125 C (extracted core, .noise): CDS on {on:.0f} uV, off {off:.0f} uV",
                   fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_loop(path):
    simulate("stability")
    folder = RUNS / "ctia.sim.stability" / "spec" / "stability" / "tt"
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for case, label in (("2p_1050", "2 pF, vo 1.05 V"), ("8p_1050", "8 pF, vo 1.05 V"), ("reset", "reset closed")):
        freq, voltage, current, level = read_probe(folder / f"loop_{case}_v.txt", folder / f"loop_{case}_i.txt")
        gain = loop_gain(voltage, current)
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.set_title("Loop gain at the ota-to-bank wire, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_layout(path):
    """Both drawn cells side by side, from the GDS that make layout writes."""
    import klayout.lay as lay

    images = []
    for cell in ("ctia_ota", "ctia_bank"):
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.load_layout(str(ROOT / "build" / "layout" / f"{cell}.gds"))
        view.max_hier()
        view.zoom_fit()
        picture = ROOT / "build" / "layout" / f"{cell}.png"
        view.save_image(str(picture), 480, 640)
        images.append((cell, plt.imread(picture)))
    figure, axes = plt.subplots(1, 2, figsize=(9, 6))
    for axis, (cell, image) in zip(axes, images):
        axis.imshow(image)
        axis.set_title(cell)
        axis.axis("off")
    figure.suptitle("Drawn core (layout/ctia_core.py)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    from PIL import Image

    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


if __name__ == "__main__":
    out = ROOT / "doc"
    plot_read(out / "read_tt.png")
    plot_noise(out / "noise_tt_125c.png")
    plot_loop(out / "loop_tt.png")
    plot_layout(out / "layout_core.png")
