"""Writes doc/model_records.rst and its plots from model bench runs at every corner: make model-records."""

import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import model  # noqa: E402
from measure.inl import inl_percent  # noqa: E402
from measure.table import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "doc/records.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "fast_hot_low", "slow_hot_low")
OUT = ROOT / "build" / "records"
TINTS = (4, 16, 64, 256, 1023)
FINE_POINTS = 121
HISTOGRAM_READS = 2000

HEADER = """Model records
=============

This file is written by ``make model-records`` (doc/model_records.py) and is not edited by hand. The model bench ran
at every corner (``signoff sim doc/records.toml model``), on the extracted leaves (every analog leaf from its layout),
and each corner's parameters drive the real-number model in Icarus
for the records below. The transistor dark read is ``signoff sim doc/records.toml dark_long --corner fast_hot``.
These runs are outside CI.

"""


def signoff_sim(bench, corners, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "3", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        sys.exit(f"model_records: {' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def parameters_of(corner):
    path = OUT / "model" / "spec" / "model" / corner / "ctia_params.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no parameters; the model bench did not run at {corner}")
    found = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        found[name] = float(value)
    return found


def paragraph(text):
    return textwrap.fill(text, 120) + "\n\n"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule, ""])


# FINE LINEARITY
def fine_linearity(corner, parameters, work):
    rows = []
    for code, capacitance in enumerate(model.RANGES):
        currents = list(np.linspace(0.0, 6e-9 * capacitance, FINE_POINTS))
        reads = model.run_model(work, parameters, *model.sweep_arguments(currents, range_code=code, seeded_noise=True))
        outputs = [output for _, output in reads]
        rows.append((corner, f"{capacitance} pF", f"{outputs[-1] - outputs[0]:.4f}",
                     f"{inl_percent(currents, outputs):.4f}"))
    return rows


# NOISE HISTOGRAM
def noise_histogram(parameters, work, path):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    rows = []
    for cds, label in ((1, "CDS on"), (0, "CDS off")):
        reads = model.run_model(work, parameters, *model.sweep_arguments([0.0], cds=cds, reads=HISTOGRAM_READS,
                                                                          seeded_noise=True))
        outputs = np.array([output for _, output in reads])
        name = f"sigma_{'on' if cds else 'off'}_2p"
        rows.append((label, f"{parameters[name] * 1e6:.1f}", f"{np.std(outputs) * 1e6:.1f}",
                     f"{np.mean(outputs) * 1e3:.3f}"))
        axes.hist((outputs - np.mean(outputs)) * 1e6, bins=50, histtype="step", label=label)
    axes.set_xlabel("dark CDS output about its mean (uV)")
    axes.set_ylabel("reads")
    axes.set_title(f"{HISTOGRAM_READS} dark reads, 2 pF, tint 100, tt (model)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return rows


# DARK SIGNAL
def dark_signal(corner, parameters, work):
    outputs = []
    for tint in TINTS:
        (_, output), = model.run_model(work, parameters, *model.sweep_arguments([0.0], tint=tint))
        outputs.append(output)
    return outputs


def plot_dark(dark, path):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, outputs in dark.items():
        axes.plot(TINTS, np.array(outputs) * 1e3, marker="o", label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("tint (cycles of 1 us)")
    axes.set_ylabel("dark CDS output (mV)")
    axes.set_title("Dark signal, 2 pF, CDS on (model)", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    signoff_sim("model", CORNERS, OUT / "model")
    dark_log = signoff_sim("dark_long", ["fast_hot"], OUT / "dark_long")
    transistor_dark = [line for line in dark_log.splitlines() if "dark_long_v=" in line]
    if len(transistor_dark) != 1:
        sys.exit(f"model_records: no dark_long_v in the dark_long run:\n{dark_log}")
    measured = float(transistor_dark[0].split("dark_long_v=")[1].split(",")[0])

    work = OUT / "icarus"
    work.mkdir(parents=True, exist_ok=True)
    every = {corner: parameters_of(corner) for corner in CORNERS}
    linearity, dark, dark_rows = [], {}, []
    for corner, parameters in every.items():
        linearity += fine_linearity(corner, parameters, work)
        dark[corner] = dark_signal(corner, parameters, work)
        dark_rows.append((corner, *[f"{output * 1e3:.3f}" for output in dark[corner]],
                          *[f"{parameters[f'i_dark_{c}p'] * 1e12:.2f}" for c in model.RANGES],
                          f"{parameters['droop_r']:.2f}"))
    noise_rows = noise_histogram(every["tt"], work, ROOT / "doc" / "model_noise.png")
    plot_dark(dark, ROOT / "doc" / "dark_signal.png")
    model_long = dark["fast_hot"][-1]

    text = [HEADER]
    text.append("Parameters\n----------\n\n")
    text.append(paragraph(
        "The model's parameters as the model bench took them from its block runs at each corner: integration "
        "capacitance and summing-node leakage by range (model_bank), follower gain (model_follower), fall rates of "
        "the holds (model_hold), noise by range and mode at tint 100 (noise, per-path .noise estimate), and the "
        "offsets that reproduce two short dark reads (model_offset)."))
    text.append(table(("parameter", *CORNERS),
                      [(name, *[f"{every[corner][name]:.4g}" for corner in CORNERS]) for name in every["tt"]]))
    text.append("\n")
    text.append("Fine linearity\n--------------\n\n")
    text.append(paragraph(
        f"Each range is swept in {FINE_POINTS} reads from dark to full scale (6 nA per pF for 100 us), CDS on, with "
        "the model's seeded noise. INL is the endpoint fit in % of the span, and is the model's noise alone, because "
        "the model integrates linearly up to its swing limits."))
    text.append(table(("corner", "range", "span (V)", "INL (%)"), linearity))
    text.append("\nNoise histogram\n---------------\n\n")
    text.append(paragraph(
        f"{HISTOGRAM_READS} dark reads in each mode on the 2 pF range at tint 100, tt, from the model's seeded draws "
        "(doc/model_noise.png). The target is the per-path .noise estimate at that corner."))
    text.append(table(("mode", "target (uV rms)", "drawn (uV rms)", "mean (mV)"), noise_rows))
    text.append("\nDark signal\n-----------\n\n")
    text.append(paragraph(
        "Dark CDS output of the model on the 2 pF range, CDS on, against tint (doc/dark_signal.png), with the model's "
        "leakage out of the summing node by range and the fall rate of hold_r. A negative leakage flows into the "
        "summing node. The temperature of each corner is the specification's corner table."))
    text.append(table(("corner", *[f"tint {t} (mV)" for t in TINTS], *[f"{c} pF (pA)" for c in model.RANGES],
                       "hold_r (V/s)"), dark_rows))
    text.append("\n" + paragraph(
        f"The transistor dark read at tint 1023 at fast_hot (2 pF, CDS on, dark_long bench) gives "
        f"{measured * 1e3:.3f} mV, against {model_long * 1e3:.3f} mV from the model at that corner, a "
        f"difference of {abs(measured - model_long) / model.FULL_SCALE * 100:.3f}% of full scale.").rstrip() + "\n")
    (ROOT / "doc" / "model_records.rst").write_text("".join(text))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"model_records: {error}")
