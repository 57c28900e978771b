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
from measure.noise import conversion_densities, estimate, netlist_paths, read_runs, sampling_densities  # noqa: E402
from measure.table import read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
CONFIG = "signoff/ctia.toml"
LEAVES = ["ctia_ota", "ctia_bank", "ctia_cds", "ctia_sf", "ctia_bias", "ctia_ls"]
READ_SIGNALS = "v(xdut.xslice.vo) v(xdut.xslice.hold_r) v(xdut.xslice.hold_s) v(out_r) v(out_s) v(rst) v(samp_r) v(samp_s) v(eor)"


def simulate(bench, *extra):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", *extra], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)


def waveforms(bench, transient, stop, signals):
    """Reruns the deck that signoff sim wrote for a bench at tt, cut at stop, writing the signals."""
    simulate(bench)
    folder = RUNS / f"ctia.sim.{bench}" / "spec" / bench / "tt"
    deck = (folder / "run.sp").read_text()
    deck = re.sub(r"^save ", f"save {signals} ", deck, count=1, flags=re.M)
    deck, count = re.subn(rf"^{re.escape(transient)}$",
                          f"tran 20n {stop} 0 50n\nset wr_singlescale\nset wr_vecnames\n"
                          f"wrdata plot_{bench}.txt {signals}\nquit", deck, flags=re.M)
    if count != 1:
        raise SystemExit(f"plots: the {bench} deck has no line '{transient}' to cut")
    (folder / f"plot_{bench}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"plot_{bench}.sp"], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    names, rows = read_table(folder / f"plot_{bench}.txt")
    return names, np.asarray(rows)


def read_waveforms():
    return waveforms("read", "tran 20n 272u 0 50n", "142u", READ_SIGNALS)


def plot_read(path):
    names, data = read_waveforms()
    time = data[:, 0] * 1e6
    column = {name: index for index, name in enumerate(names)}
    figure, (analog, strobes) = plt.subplots(2, 1, sharex=True, figsize=(8, 5),
                                             gridspec_kw={"height_ratios": [3, 1.3]})
    for name, label in (("v(xdut.xslice.vo)", "vo"), ("v(xdut.xslice.hold_s)", "hold_s"), ("v(xdut.xslice.hold_r)", "hold_r"),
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
    analog.set_title("One read at tt: 12 nA for 100 us on 2 pF with CDS (extracted leaves)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_noise(path):
    simulate("noise", "--at", "temp=125")
    folder = RUNS / "ctia.sim.noise" / "spec" / "noise" / "tt_temp_125.0"
    runs = read_runs(folder, 2)
    netlist = netlist_paths(folder / "cells.spice")
    figures = estimate(*runs, 100e-6, netlist)
    sampled, converted = sampling_densities(runs[0], netlist), conversion_densities(runs[2], netlist)
    freq = runs[0].freq
    upstream = np.sqrt(sampled["amplifier"] ** 2 + sampled["detector"] ** 2)
    # Above 1/T the weight's mean of 2 is drawn, since the log grid samples its oscillation at random.
    weight = np.where(freq < 1e4, 4.0 * np.sin(np.pi * freq * 100e-6) ** 2, 2.0)
    figure, axis = plt.subplots(figsize=(8, 4.5))
    axis.loglog(freq, upstream, label="upstream of the holds")
    axis.loglog(freq, np.maximum(upstream * np.sqrt(weight), 1e-12), label="upstream, weighted by the CDS difference")
    axis.loglog(freq, converted["follower_s"], label="out_s follower path, hold floating")
    axis.loglog(freq, converted["follower_r"], label="out_r follower path, hold floating")
    axis.set_ylim(1e-9, 1e-4)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("V/sqrt(Hz) at out_s - out_r")
    on, off = (np.sqrt(figures[mode]) * 1e6 for mode in ("cds_on", "cds_off"))
    axis.set_title(f"Noise by path, 2 pF, tt, 125 C (extracted leaves, .noise): CDS on {on:.0f} uV, off {off:.0f} uV",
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
    magnitude.set_title("Loop gain at the ota-to-bank wire, tt (extracted leaves)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_layout(path):
    """Every drawn leaf, each at its own scale, from the GDS that make layout writes."""
    import klayout.db as db
    import klayout.lay as lay

    images = []
    for cell in LEAVES:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.load_layout(str(gds))
        view.max_hier()
        view.zoom_fit()
        picture = ROOT / "build" / "layout" / f"{cell}.png"
        view.save_image(str(picture), 480, 400)
        images.append((f"{cell}, {box.width():.0f} x {box.height():.0f} um", plt.imread(picture)))
    figure, axes = plt.subplots(2, 3, figsize=(10, 6.5))
    for axis, (title, image) in zip(axes.flat, images):
        axis.imshow(image)
        axis.set_title(title, fontsize=9)
        axis.axis("off")
    figure.suptitle("Drawn leaves (layout/), each at its own scale")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    from PIL import Image

    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def plot_transfer(path):
    """Transistor sweep and model of the model bench at tt, with the INL of the transistor reads."""
    simulate("model")
    folder = RUNS / "ctia.sim.model" / "spec" / "model" / "tt"
    names, rows = read_table(folder / "model_points.txt", columns=3)
    data = np.asarray(rows)
    current, model_output, output = data[:, 0] * 1e9, data[:, 1], data[:, 2]
    line = output[0] + (output[-1] - output[0]) * (current - current[0]) / (current[-1] - current[0])
    figure, (transfer, error) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), gridspec_kw={"height_ratios": [2, 1]})
    transfer.plot(current, output, "o", label="transistors (extracted leaves)")
    transfer.plot(current, model_output, "-", label="model")
    transfer.set_ylabel("out_s - out_r (V)")
    transfer.legend(fontsize=8)
    transfer.grid(alpha=0.3)
    error.plot(current, (output - line) / (output[-1] - output[0]) * 100, "o-", label="INL, transistors")
    error.plot(current, (model_output - output) / 0.6 * 100, "s--", label="model - transistors, % of 0.6 V")
    error.set_ylabel("% ")
    error.set_xlabel("photocurrent (nA), 100 us on 2 pF, CDS on")
    error.legend(fontsize=8)
    error.grid(alpha=0.3)
    transfer.set_title("Transfer at tt (model bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_noise_modes(path):
    """Both CDS modes on every range at tt, 125 C, from the noise bench's per-path estimate."""
    simulate("noise", "--at", "temp=125")
    folder = RUNS / "ctia.sim.noise" / "spec" / "noise" / "tt_temp_125.0"
    ranges = (2, 4, 6, 8)
    on, off = [], []
    netlist = netlist_paths(folder / "cells.spice")
    for capacitance in ranges:
        figures = estimate(*read_runs(folder, capacitance), 100e-6, netlist)
        on.append(np.sqrt(figures["cds_on"]) * 1e6)
        off.append(np.sqrt(figures["cds_off"]) * 1e6)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    x = np.arange(len(ranges))
    axis.bar(x - 0.2, on, 0.4, label="CDS on")
    axis.bar(x + 0.2, off, 0.4, label="CDS off")
    axis.set_xticks(x, [f"{capacitance} pF" for capacitance in ranges])
    axis.set_ylabel("uV rms at out_s - out_r")
    axis.set_title("Noise by range and mode, tt, 125 C, tint 100 (extracted leaves, .noise)", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_wake(path):
    """The wake bench's deck at tt over the amplifier's start, with the summing node against vref and the supply."""
    signals = "v(pd) v(sum_park) v(xdut.xslice.vo) v(xdut.xslice.xota.first) v(xdut.xslice.xota.sink) v(iin) v(vref) i(vdda)"
    names, data = waveforms("wake", "tran 20n 266u 0 50n", "8u", signals)
    time = data[:, 0] * 1e6
    column = {name: index for index, name in enumerate(names)}
    figure, (analog, summing, supply) = plt.subplots(3, 1, sharex=True, figsize=(7, 6.5),
                                                     gridspec_kw={"height_ratios": [2, 1.2, 1]})
    for name, label in (("v(pd)", "pd"), ("v(sum_park)", "sum_park"), ("v(xdut.xslice.vo)", "vo"),
                        ("v(xdut.xslice.xota.first)", "driver gate"), ("v(xdut.xslice.xota.sink)", "sink gate")):
        analog.plot(time, data[:, column[name]], label=label)
    analog.set_ylabel("V")
    analog.legend(fontsize=8, ncol=3)
    analog.grid(alpha=0.3)
    summing.plot(time, 1e3 * (data[:, column["v(iin)"]] - data[:, column["v(vref)"]]), label="summing node - vref")
    summing.axhline(-200, color="tab:red", linestyle="--", linewidth=1, label="-0.2 V bound")
    summing.set_ylabel("mV")
    summing.legend(fontsize=8)
    summing.grid(alpha=0.3)
    supply.plot(time, -data[:, column["i(vdda)"]] * 1e6)
    supply.set_ylabel("vdda current (uA)")
    supply.set_xlabel("time (us)")
    supply.set_xlim(1.5, 8)
    supply.grid(alpha=0.3)
    analog.set_title("Wake-up at tt, pd released at 2 us with a start, 120 nA (extracted leaves)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def plot_timing(path):
    """Sequencer pins in Icarus: wake-up with a start at the release, a CDS-on read, then a CDS-off read (tint 6)."""
    work = ROOT / "build" / "timing"
    work.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "timing_tb", "-o", str(work / "timing.vvp"),
                    str(ROOT / "rtl" / "ctia_seq.sv"), str(ROOT / "doc" / "timing_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(work / "timing.vvp")], capture_output=True, text=True, check=True)
    lines = [line.split() for line in result.stdout.splitlines() if line and line[0].isdigit()]
    header = "clk pd start bias_en clamp sum_park rst samp_r samp_s track_ref eor".split()
    times = np.array([float(fields[0]) for fields in lines]) / 1e6  # %t prints ps
    figure, axis = plt.subplots(figsize=(9, 4))
    for index, name in enumerate(header):
        levels = np.array([int(fields[index + 1]) for fields in lines])
        base = (len(header) - 1 - index) * 1.5
        axis.step(times, base + levels, where="post", linewidth=1)
        axis.text(times[0] - 0.4, base + 0.3, name, ha="right", fontsize=8)
    axis.set_yticks([])
    axis.set_xlabel("time (us), clk 1 MHz")
    axis.set_xlim(times[0] - 0.2, times[-1])
    axis.grid(alpha=0.3, axis="x")
    axis.set_title("Wake-up from pd with a start at the release, a read with CDS on, one with CDS off, tint 6",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    out = ROOT / "doc"
    plot_read(out / "read_tt.png")
    plot_noise(out / "noise_tt_125c.png")
    plot_loop(out / "loop_tt.png")
    plot_layout(out / "layout_leaves.png")
    plot_transfer(out / "transfer_tt.png")
    plot_noise_modes(out / "noise_modes_tt_125c.png")
    plot_wake(out / "wake_tt.png")
    plot_timing(out / "timing.png")
