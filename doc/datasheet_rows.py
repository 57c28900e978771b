"""Writes doc/datasheet_rows.rst and doc/datasheet_leaves.rst from the last whole sign-off runs: make datasheet-rows,
after make test."""

import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (("signoff/ctia.toml", "ctia"), ("signoff/ctia_core.toml", "ctia_core"))

HEADER = """.. This file is written by make datasheet-rows (doc/datasheet_rows.py) from build/signoff/*/spec/values.csv of the
   last whole runs of both configurations, and is not edited by hand.

"""
LEAVES_HEADER = """.. This file is written by make datasheet-rows (doc/datasheet_rows.py) from build/signoff/ctia_core/report.json of
   the last whole run of signoff/ctia_core.toml, and is not edited by hand.

"""

# SOURCE OF EACH FIGURE
MODEL_ROWS = {"model_agreement": "model against extracted leaves", "dynamic_range": "model"}
LOGIC_ROWS = {"sequencer_bench": "logic, Icarus", "sequencer_reset": "logic, Icarus",
              "dual_sequencer_bench": "logic, Icarus", "dual_sequencer_reset": "logic, Icarus"}
FLOW_PREFIXES = ("flow_", "setup_slack", "hold_slack", "dual_flow_", "dual_setup_slack", "dual_hold_slack")
# Benches that run a few blocks alone rather than the whole channel.
BLOCK_ROWS = {"hold_settle": "extracted holds and followers", "hold_injection": "extracted holds and followers",
              "follower_gain_spread": "extracted bias and followers",
              "startup": "extracted bias, ota and followers", "startup_mismatch": "extracted bias, ota and followers"}


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def values_of(name):
    path = ROOT / "build" / "signoff" / name / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet_rows: {path} is missing; run make test first")
    found = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            found.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return found


def source(row, config_name):
    name = row["name"]
    if config_name == "ctia_core":
        return "extracted block alone"
    if name in MODEL_ROWS:
        return MODEL_ROWS[name]
    if name in LOGIC_ROWS:
        return LOGIC_ROWS[name]
    if name in BLOCK_ROWS:
        return BLOCK_ROWS[name]
    if name.startswith(FLOW_PREFIXES):
        return "routed netlist, OpenROAD"
    return "extracted leaves"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    if row.get("statistic"):
        parts.append(f"({row['statistic']})")
    return " ".join(parts)


def number(value):
    return f"{value:.4g}"


def summary(values):
    """Least, typical and greatest: typical is the tt value, or the mean over the samples."""
    numbers = [value for _, value in values]
    typical = [value for where, value in values if where.split()[0] == "tt" and "sample" not in where]
    samples = [value for where, value in values if "sample" in where]
    if typical:
        middle = number(typical[0])
    elif samples:
        middle = f"{number(sum(samples) / len(samples))} (mean)"
    else:
        middle = ""
    return number(min(numbers)), middle, number(max(numbers))


def main():
    lines = [HEADER, ".. list-table::", "   :header-rows: 1", ""]
    cells = ["Row", "What", "Limit", "Least", "Typical", "Greatest", "Unit", "Source", "Run"]
    lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    for config, name in CONFIGS:
        values = values_of(name)
        for row in rows_of(config):
            found = values.get(row["name"], [])
            least, typical, greatest = summary(found) if found else ("not measured", "", "")
            about = row.get("about", "")
            if row.get("stretch"):
                about += " (stretch, gates nothing)"
            if row.get("samples"):
                about += f"; {row['samples']} mismatch samples"
            run = f"signoff run {config}"
            row_cells = [row["name"], about, limit(row), least, typical, greatest, row.get("unit", ""),
                         source(row, name), run]
            lines += ["   * - " + row_cells[0]] + [f"     - {cell}" for cell in row_cells[1:]]
    (ROOT / "doc" / "datasheet_rows.rst").write_text("\n".join(lines) + "\n")
    leaves()


def leaves():
    """Area and extracted wiring capacitance of every drawn leaf."""
    path = ROOT / "build" / "signoff" / "ctia_core" / "report.json"
    if not path.is_file():
        sys.exit(f"datasheet_rows: {path} is missing; run make test first")
    figures = json.loads(path.read_text())["figures"]
    cells = tomllib.loads((ROOT / "signoff" / "ctia_core.toml").read_text())["library"]["cells"]
    lines = [LEAVES_HEADER, ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Leaf", "     - Area (um2)", "     - Extracted wiring (fF)"]
    for cell in cells:
        area, wiring = figures.get(f"{cell}.area_um2"), figures.get(f"{cell}.wiring_fF")
        if area is None or wiring is None:
            sys.exit(f"datasheet_rows: {path} has no area or wiring figure for {cell}")
        lines += [f"   * - {cell}", f"     - {area:.0f}", f"     - {wiring:.0f}"]
    (ROOT / "doc" / "datasheet_leaves.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
