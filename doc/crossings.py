"""Runs the read and powerdown testbenches at the supply crossings and writes doc/crossings.rst: make crossings."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/ctia.toml"
BENCHES = ("read", "powerdown")
CORNERS = ("slow_cold", "fast_hot_low")
SUPPLIES = ((1.98, 1.62), (1.62, 1.98))  # vdda, vddd

HEADER = """Supply crossings
================

This file is written by ``make crossings`` (doc/crossings.py) and is not edited by hand. The read and powerdown
testbenches run at slow_cold and fast_hot_low, with vdda and vddd at opposite ends of their range, on the extracted
core (ctia_ota and ctia_bank from their layout) and the schematics of the other blocks.
These runs are outside CI. Each line below is the row verdict that ``signoff sim`` printed, failures included. The
corner given on the command line replaces each row's own corners, so rows that the specification holds at one corner
(function_typ at tt, pd_current at fast_hot) are printed here too, against limits that do not apply at these corners.
"""


def run(corner, vdda, vddd):
    out = f"build/crossings/{corner}_{vdda}_{vddd}"
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--at", f"vdd={vdda}", "--at", f"vddd={vddd}",
               "--out", out, "-j", "2"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    if result.returncode not in (0, 1) or not rows:
        sys.exit(f"crossings: {' '.join(command)} exited with {result.returncode} and {len(rows)} rows:\n"
                 f"{result.stdout}{result.stderr}")
    return rows


def main():
    sections = [HEADER]
    for corner in CORNERS:
        for vdda, vddd in SUPPLIES:
            title = f"{corner}, vdda {vdda} V, vddd {vddd} V"
            rows = run(corner, vdda, vddd)
            sections.append(f"{title}\n{'-' * len(title)}\n\n" + "".join(f"- ``{row}``\n" for row in rows))
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(sections))


if __name__ == "__main__":
    main()
