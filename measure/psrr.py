import math
import re
from dataclasses import dataclass
from pathlib import Path

from measure.table import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHASE_TOLERANCE = 0.05  # ripple at a sample within 5% of the amplitude of its expected value, about 3 degrees
# Smallest change that separate reads resolve: at reltol 1e-4 the dark output scatters by about 0.5 uV between runs.
FLOOR_UV = 1.0


@dataclass(frozen=True)
class Read:
    freq: float
    lag: float  # degrees of the sine at the reset sample
    ripple_a: float
    ripple_d: float
    cds_uv: float
    ripple_reset_mv: float
    ripple_signal_mv: float


def read_run(folder):
    """One run of the psrr_read bench: its parameters from the .param lines of run.sp, its figures from run.log."""
    folder = Path(folder)
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    parameters = {name.lower(): float(value)
                  for name, value in re.findall(rf"^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", deck.read_text(), re.M)}
    figures = {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", log.read_text(), re.M)}
    fields = {}
    for name, source in (("freq", parameters), ("lag", parameters), ("ripple_a", parameters),
                         ("ripple_d", parameters), ("cds_uv", figures), ("ripple_reset_mv", figures),
                         ("ripple_signal_mv", figures)):
        if name not in source or not math.isfinite(source[name]):
            raise MeasureError(f"{folder}: no {name}")
        fields[name] = source[name]
    return Read(**fields)


def expected_ripple_mv(read, amplitude, delay):
    """The sine's value in mV at delay seconds after the reset sample."""
    return 1e3 * amplitude * math.sin(math.radians(read.lag) + 2 * math.pi * read.freq * delay)


def check_phase(read, amplitude, window):
    """Fails unless the ripple sat where the deck meant it to at both samples."""
    for measured, delay in ((read.ripple_reset_mv, 0.0), (read.ripple_signal_mv, window)):
        expected = expected_ripple_mv(read, amplitude, delay)
        if abs(measured - expected) > PHASE_TOLERANCE * amplitude * 1e3:
            raise MeasureError(f"ripple of {measured:.3f} mV at a sample, {expected:.3f} mV expected "
                               f"({read.freq:g} Hz, lag {read.lag:g} degrees)")


def rejection(reference_uv, peak_uv, quadrature_uv, amplitude):
    """(in-phase change, quadrature change, rejection in dB, at floor) of two reads 90 degrees apart against one
    without ripple.

    The rejection compares the ripple's peak-to-peak value with the root sum of squares of the two changes. A change
    under FLOOR_UV is taken as FLOOR_UV, so the rejection is then a lower bound and at floor is true.
    """
    if amplitude <= 0.0:
        raise MeasureError(f"no ripple ({amplitude:g} V), so no rejection can be taken")
    in_phase, quadrature = peak_uv - reference_uv, quadrature_uv - reference_uv
    change = math.hypot(in_phase, quadrature)
    return in_phase, quadrature, 20 * math.log10(2 * amplitude * 1e6 / max(change, FLOOR_UV)), change < FLOOR_UV


def sweep(reads, supply, amplitude, window):
    """[(freq, in-phase uV, quadrature uV, rejection dB, at floor)] for the ripple on supply "a" (vdda) or "d" (vddd).

    reads holds one read without ripple and, at each frequency, one at lag 90 and one at lag 0 with the ripple on
    that supply alone.
    """
    if supply not in ("a", "d"):
        raise MeasureError(f"no supply {supply!r}; a or d")
    other = "d" if supply == "a" else "a"
    references = [read for read in reads if read.ripple_a == 0 and read.ripple_d == 0]
    if len(references) != 1:
        raise MeasureError(f"{len(references)} reads without ripple, one expected")
    by_freq = {}
    for read in reads:
        if getattr(read, f"ripple_{supply}") == amplitude and getattr(read, f"ripple_{other}") == 0:
            check_phase(read, amplitude, window)
            lags = by_freq.setdefault(read.freq, {})
            if read.lag in lags:
                raise MeasureError(f"two reads at {read.freq:g} Hz, lag {read.lag:g}")
            lags[read.lag] = read
    if not by_freq:
        raise MeasureError(f"no read with {amplitude:g} V on vdd{supply}")
    rows = []
    for freq, lags in sorted(by_freq.items()):
        if set(lags) != {0.0, 90.0}:
            raise MeasureError(f"at {freq:g} Hz the reads have lags {sorted(lags)}, 0 and 90 expected")
        rows.append((freq, *rejection(references[0].cds_uv, lags[90.0].cds_uv, lags[0.0].cds_uv, amplitude)))
    return rows
