import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.table import MeasureError, read_table

RANGES = (2, 4, 6, 8)
LEVEL_TOLERANCE = 0.010  # the servo must hold vo within 10 mV of its target
TOTAL_TOLERANCE = 0.01  # the device shares must add up to ngspice's total within 1% in power

# PATHS BY DEVICE NAME
# The sampling runs take every device's share of out_s - out_r with the holds driven, as they are up to their samples.
# They give the detector, a current into the summing node integrated on Cint from reset release, and every device
# upstream of the holds, the sample switch and band resistor among them. The conversion runs take the same difference
# with each hold as it is while the outputs are converted (CDS on, both holds floating; CDS off, hold_s floating and
# hold_r tracking vref). They give each follower with its sink and its own bias mirror output, the track switch with
# CDS off with its resistor, and every other device that reaches an output then. The bias noise that both followers carry cancels in
# the difference only while both holds are alike, so with CDS off a part of it is left and counted.
# Each follower's own bias mirror output and the track path are found by their nets in the run's netlist (see
# netlist_paths), since an extracted leaf numbers its devices.
DETECTOR = ("onoise_rdet",)
# A floating hold integrates the noise current of the devices that leak into it, the clamps above all. From the reset
# sample to the conversion that moves it by at most 1.5 uV (fast_hot_low), but a .noise run counts it from 1 Hz as if
# the hold had floated for a large part of a second (66 uV there), so the conversion runs leave these devices out.
HOLD = (".xcds.",)


def subcircuits(path):
    """Every subcircuit of a netlist: its ports, and each device's name, nets and model, in lower case."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the run's netlist sorts the devices")
    lines = []
    for line in path.read_text().lower().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = found[words[1]] = {"ports": set(words[2:]), "devices": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0] in "xmr":
            plain = [word for word in words if "=" not in word]
            current["devices"].append((plain[0], plain[1:-1], plain[-1]))
    return found


def track_devices(cds):
    """The devices of the track path, from vref through the resistor to the switch onto hold_r."""
    nets, grown = {"track_r"}, True
    while grown:
        grown = False
        for _, terminals, model in cds["devices"]:
            if "res_" in model and nets & set(terminals):
                inner = set(terminals[:2]) - nets - cds["ports"]
                nets |= inner
                grown = grown or bool(inner)
    return [name for name, terminals, model in cds["devices"] if "cap_" not in model and nets & set(terminals[:3])]


@dataclass(frozen=True)
class Paths:
    """Name patterns of the devices in each path that is sorted by its devices."""

    follower_s: tuple
    follower_r: tuple
    track: tuple


def netlist_paths(path):
    """The paths of the netlist that the run simulated: each follower with its bias mirror output, and the track path."""
    found = subcircuits(path)
    for cell in ("ctia_cds", "ctia_bias"):
        if cell not in found:
            raise MeasureError(f"{path}: no subcircuit {cell}")
    bias = found["ctia_bias"]["devices"]
    mirror = {net: [f".xbias.{name}." for name, terminals, model in bias if net in terminals[:3] and "cap_" not in model]
              for net in ("ib_sf_s", "ib_sf_r")}
    track = [f".xcds.{name}." for name in track_devices(found["ctia_cds"])]
    if not all(mirror.values()) or not track:
        raise MeasureError(f"{path}: no bias mirror output or no track path found")
    return Paths((".xsf_s.", *mirror["ib_sf_s"]), (".xsf_r.", *mirror["ib_sf_r"]), (".xls_tr.", *track))


def window_weight(f_low, f_high, window):
    """Integral over [f_low, f_high] of 4 sin^2(pi f T), the power transfer of two samples a window T apart."""
    f_low, f_high = np.asarray(f_low, dtype=float), np.asarray(f_high, dtype=float)
    return 2.0 * (f_high - f_low) - (np.sin(2 * np.pi * f_high * window)
                                     - np.sin(2 * np.pi * f_low * window)) / (np.pi * window)


def integrate(freq, density, window=None):
    """Integrated power of an output noise density in V/sqrt(Hz), in V^2.

    With a window the density is weighted by the difference of two samples that far apart. The weight is integrated
    exactly over each interval, because it oscillates faster than a log grid samples it above 1/T.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("noise frequencies must rise strictly")
    power = np.asarray(density, dtype=float) ** 2
    mean = 0.5 * (power[1:] + power[:-1])
    if window is None:
        return float(np.sum(mean * np.diff(freq)))
    return float(np.sum(mean * window_weight(freq[:-1], freq[1:], window)))


def is_path(name, patterns):
    return any(pattern in name for pattern in patterns)


class Breakdown:
    """One .noise run: the frequency, every device's share of the output density, the total and the dc level."""

    def __init__(self, path):
        names, rows = read_table(path)
        data = np.asarray(rows)
        columns = {}
        for index, name in enumerate(names):
            columns.setdefault(name, data[:, index])
        for needed in ("frequency", "onoise_spectrum", "level", "target"):
            if needed not in columns:
                raise MeasureError(f"{path}: no {needed} column")
        self.path = path
        self.freq = columns["frequency"]
        self.total = columns["onoise_spectrum"]
        self.level, target = columns["level"][0], columns["target"][0]
        if abs(self.level - target) > LEVEL_TOLERANCE:
            raise MeasureError(f"{path}: vo at {self.level:.4f} V, target {target:.4f} V: the servo did not hold it")
        shares = {name for name in columns if name.startswith("onoise") and name != "onoise_spectrum"}
        # A generator's share is named after its device with a suffix, so only names that extend no other are devices.
        self.devices = {name: columns[name] for name in sorted(shares)
                        if not any(name[:cut] in shares for cut, mark in enumerate(name) if mark in "._")}
        if self.devices:
            summed = np.sum([density ** 2 for density in self.devices.values()], axis=0)
            error = np.max(np.abs(summed - self.total ** 2) / np.maximum(self.total ** 2, 1e-300))
            if error > TOTAL_TOLERANCE:
                raise MeasureError(f"{path}: device shares differ from the total by {100 * error:.1f}% in power")

    def density(self, keep):
        """Combined density of the devices that keep() accepts."""
        chosen = [density ** 2 for name, density in self.devices.items() if keep(name)]
        if not chosen:
            return np.zeros_like(self.freq)
        return np.sqrt(np.sum(chosen, axis=0))


def sampling_densities(run, paths):
    """Combined density of each path upstream of the holds in a sampling run."""
    downstream = paths.follower_s + paths.follower_r + paths.track
    return {
        "detector": run.density(lambda name: is_path(name, DETECTOR)),
        "amplifier": run.density(lambda name: not is_path(name, downstream + DETECTOR)),
    }


def conversion_densities(run, paths):
    """Combined density of each path at conversion in a conversion run."""
    return {
        "follower_s": run.density(lambda name: is_path(name, paths.follower_s)),
        "follower_r": run.density(lambda name: is_path(name, paths.follower_r)),
        "track": run.density(lambda name: is_path(name, paths.track)),
        "shared": run.density(
            lambda name: not is_path(name, paths.follower_s + paths.follower_r + paths.track + HOLD)),
    }


def estimate(open_run, reset_run, convert_on, convert_off, window, paths):
    """Both CDS modes, path by path, as V^2 of out_s - out_r.

    open_run is out_s - out_r with the reset open, the signal hold tracking vo and hold_r tracking vref; reset_run is
    the charge that reset release freezes on the summing node (total only); convert_on and convert_off are out_s -
    out_r with the holds as they are at conversion in each mode.
    """
    for run in (open_run, convert_on, convert_off):
        if not run.devices:
            raise MeasureError(f"{run.path}: no device shares")
    sampled = sampling_densities(open_run, paths)
    upstream = np.sqrt(sampled["detector"] ** 2 + sampled["amplifier"] ** 2)
    freq = open_run.freq
    figures = {
        "upstream_on": integrate(freq, upstream, window),
        "detector_off": integrate(freq, sampled["detector"], window),
        "amplifier_off": integrate(freq, sampled["amplifier"]),
        "frozen_off": integrate(reset_run.freq, reset_run.total),
    }
    for mode, run in (("on", convert_on), ("off", convert_off)):
        for name, density in conversion_densities(run, paths).items():
            if name != "track" or mode == "off":
                figures[f"{name}_{mode}"] = integrate(run.freq, density)
    on = ("upstream_on", "follower_s_on", "follower_r_on", "shared_on")
    off = ("frozen_off", "detector_off", "amplifier_off", "follower_s_off", "follower_r_off", "track_off", "shared_off")
    figures["cds_on"] = sum(figures[name] for name in on)
    figures["cds_off"] = sum(figures[name] for name in off)
    return figures


def read_runs(folder, capacitance):
    """The four runs that one range's estimate takes."""
    return (Breakdown(folder / f"noise_open_{capacitance}p.txt"), Breakdown(folder / f"noise_reset_{capacitance}p.txt"),
            Breakdown(folder / "noise_convert_on.txt"), Breakdown(folder / "noise_convert_off.txt"))


def leaders(open_run, convert_on, window, count, paths):
    """The devices with the largest share in the CDS-on estimate, for design work."""
    shares = {}
    for name, density in open_run.devices.items():
        if not is_path(name, paths.follower_s + paths.follower_r + paths.track):
            shares[name] = integrate(open_run.freq, density, window)
    for name, density in convert_on.devices.items():
        if not is_path(name, paths.track + HOLD):
            shares[name] = shares.get(name, 0.0) + integrate(convert_on.freq, density)
    return sorted(shares.items(), key=lambda item: -item[1])[:count]


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and argv[3] != "--devices"):
        raise SystemExit("usage: python3 -m measure.noise FOLDER WINDOW_S [--devices]")
    folder, window = Path(argv[1]), float(argv[2])
    paths = netlist_paths(folder / "cells.spice")
    for capacitance in RANGES:
        open_run, reset_run, convert_on, convert_off = read_runs(folder, capacitance)
        figures = estimate(open_run, reset_run, convert_on, convert_off, window, paths)
        for name, power in figures.items():
            print(f"{name}_{capacitance}p_uv = {np.sqrt(power) * 1e6:.3f}")
        print(f"level_{capacitance}p_v = {open_run.level:.4f}")
        if capacitance == 2:
            print(f"cds_uvrms = {np.sqrt(figures['cds_on']) * 1e6:.3f}")
            if len(argv) == 4:
                for name, power in leaders(open_run, convert_on, window, 15, paths):
                    print(f"# {np.sqrt(power) * 1e6:8.2f} uV  {name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        raise SystemExit(f"measure.noise: {error}")
