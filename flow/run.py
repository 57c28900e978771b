#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "ctia_seq.sdc"
STA = FLOW / "sta.tcl"
CORES = 2
# The two-channel build has a variant of its own, so both can run at once.
VARIANTS = {1: "ctia", 2: "ctia_dual"}
# Each corner's figures take the worse of its two libraries
CORNERS = {"slow": ("slow_hot", "slow_cold"), "fast": ("fast_cold", "fast_hot")}
LIBRARIES = tuple(library for libraries in CORNERS.values() for library in libraries)
SECTIONS = ("parasitics", "worst", "max", "min", "outputs_max", "outputs_min", "constraints", "electrical",
            "placement", "antennas", "cells", "die", "end")
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Endcap cell", "Antenna cell")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


# ROUTING REPORTS
def route_drc(report, log):
    """Markers in the detailed router's DRC report, which must agree with the count in its log."""
    markers = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line.startswith("\t"):
            raise FlowError(f"route DRC report: unexpected line {line!r}")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.M)
    if not counts:
        raise FlowError("route log: no violation count")
    if int(counts[-1]) != markers:
        raise FlowError(f"route log counts {counts[-1]} violations, its DRC report {markers}")
    return markers


# TIMING REPORT
def sections(text):
    parts = {}
    name = None
    for line in text.splitlines():
        heading = re.match(r"^### (\w+)$", line)
        if heading:
            name = heading.group(1)
            if name in parts:
                raise FlowError(f"timing report: section {name} twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    missing = [name for name in SECTIONS if name not in parts]
    if missing:
        raise FlowError(f"timing report: no section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def endpoint_tables(text, kind):
    """Rows of report_checks -format end, as {group: [(endpoint, required, actual, slack)]}."""
    header = {"max": "max_delay/setup", "min": "min_delay/hold"}[kind]
    tables = {}
    group = None
    for line in text.splitlines():
        title = re.match(r"^(\S+) group (.+)$", line)
        row = re.match(r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$", line)
        if title:
            if title.group(1) != header:
                raise FlowError(f"timing report: {title.group(1)} table among {kind} paths")
            group = title.group(2)
            tables[group] = []
        elif row:
            if group is None:
                raise FlowError(f"timing report: row outside a table {line!r}")
            endpoint, required, actual, slack, state = row.groups()
            if (float(slack) < 0) != (state == "VIOLATED"):
                raise FlowError(f"timing report: slack and verdict disagree in {line!r}")
            tables[group].append((endpoint, float(required), float(actual), float(slack)))
        elif line.strip() and not re.match(r"^(-+|\s*Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$", line):
            raise FlowError(f"timing report: unexpected line {line!r}")
    if not tables or not all(tables.values()):
        raise FlowError(f"timing report: no {kind} paths")
    return tables


def worst_slack(text, kind):
    found = re.findall(rf"^worst slack {kind} (-?\d+\.\d+)$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"timing report: no single worst {kind} slack")
    return float(found[0])


def constraint_issues(text):
    """Findings of check_setup: each headline counts its items."""
    issues = 0
    for line in text.splitlines():
        if line.startswith("Warning:"):
            number = re.search(r"\d+", line)
            issues += int(number.group()) if number else 1
        elif line.strip() and not line.startswith("  "):
            raise FlowError(f"check_setup: unexpected line {line!r}")
    return issues


def electrical_violations(text):
    count = 0
    for line in text.splitlines():
        if line.endswith("(VIOLATED)"):
            count += 1
        elif line.strip() and not re.match(r"^(max (slew|capacitance|fanout)|Pin\s+Limit\s+\w+\s+Slack|-+)$", line):
            raise FlowError(f"limit report: unexpected line {line!r}")
    return count


def antenna_violations(text):
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", text, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("antenna report: no net and pin counts")
    return int(nets[0])


def cell_count(text):
    """Standard cells of the netlist, leaving out fill, taps, end caps and antenna diodes."""
    rows = {}
    for line in text.splitlines():
        row = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)$", line)
        if row:
            rows[row.group(1)] = int(row.group(2))
        elif line.strip() and not re.match(r"^Cell type report:\s+Count\s+Area$", line):
            raise FlowError(f"cell report: unexpected line {line!r}")
    if "Total" not in rows:
        raise FlowError("cell report: no total")
    if sum(count for name, count in rows.items() if name != "Total") != rows["Total"]:
        raise FlowError("cell report: rows don't add up to the total")
    return rows["Total"] - sum(rows.get(name, 0) for name in PHYSICAL_CELLS)


def corner_figures(text):
    part = sections(text)
    values = {}

    unannotated = re.fullmatch(r"unannotated loaded drivers (\d+)", part["parasitics"].strip())
    if not unannotated:
        raise FlowError("timing report: no parasitic annotation count")
    if int(unannotated.group(1)):
        raise FlowError(f"{unannotated.group(1)} loaded nets have no extracted parasitics")

    # Recovery and removal checks of the clear and set pins form OpenSTA's group asynchronous.
    for kind, check, asynchronous in (("max", "setup", "recovery"), ("min", "hold", "removal")):
        tables = endpoint_tables(part[kind], kind)
        if "asynchronous" not in tables:
            raise FlowError(f"timing report: no {asynchronous} check, so the clear pins are untimed")
        slack = min(row[3] for rows in tables.values() for row in rows)
        if abs(slack - worst_slack(part["worst"], kind)) > 1e-3:
            raise FlowError(f"timing report: worst {kind} slack disagrees with its path groups")
        values[f"{check}_slack"] = slack
        values[f"{asynchronous}_slack"] = min(row[3] for row in tables["asynchronous"])

    latest = [row[2] for rows in endpoint_tables(part["outputs_max"], "max").values() for row in rows]
    earliest = [row[2] for rows in endpoint_tables(part["outputs_min"], "min").values() for row in rows]
    values["clock_to_output_max"] = max(latest)
    values["clock_to_output_min"] = min(earliest)

    values["constraint_issues"] = constraint_issues(part["constraints"])
    values["electrical_violations"] = electrical_violations(part["electrical"])
    if part["placement"].strip():
        raise FlowError(f"placement check: {part['placement'].strip()}")
    values["antenna_violations"] = antenna_violations(part["antennas"])
    values["cell_count"] = cell_count(part["cells"])

    die = re.fullmatch(r"die (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)", part["die"].strip())
    if not die:
        raise FlowError("timing report: no die size")
    values["die_width"], values["die_height"] = float(die.group(1)), float(die.group(2))
    return values


def figures(drc_report, route_log, reports):
    """Figures of the run from the route reports and {library corner: timing report}."""
    if sorted(reports) != sorted(LIBRARIES):
        raise FlowError(f"timing reports for {', '.join(sorted(reports))}, not {', '.join(LIBRARIES)}")
    timed = {library: corner_figures(text) for library, text in reports.items()}
    drc = route_drc(drc_report, route_log)
    first = timed[LIBRARIES[0]]
    for name in ("antenna_violations", "cell_count", "die_width", "die_height"):
        if any(values[name] != first[name] for values in timed.values()):
            raise FlowError(f"{name} differs between the corners' reports")
    electrical = sum(values["electrical_violations"] for values in timed.values())
    constraint = max(values["constraint_issues"] for values in timed.values())

    result = {
        "violations": drc + first["antenna_violations"] + electrical + constraint,
        "drc_violations": drc,
        "antenna_violations": first["antenna_violations"],
        "electrical_violations": electrical,
        "constraint_issues": constraint,
    }
    for corner, libraries in CORNERS.items():
        for check in ("setup", "hold", "recovery", "removal"):
            result[f"{check}_slack_{corner}_ns"] = min(timed[library][f"{check}_slack"] for library in libraries)
    result["clock_to_output_max_slow_ns"] = max(timed[library]["clock_to_output_max"] for library in CORNERS["slow"])
    result["clock_to_output_min_fast_ns"] = min(timed[library]["clock_to_output_min"] for library in CORNERS["fast"])
    result["cell_count"] = first["cell_count"]
    result["die_width_um"] = first["die_width"]
    result["die_height_um"] = first["die_height"]
    result["die_area_um2"] = first["die_width"] * first["die_height"]
    return result


# NETLIST PORTS
def port_widths(netlist):
    """Bits of each port of the routed netlist's top module."""
    widths = {}
    for bus, names in re.findall(r"^\s*(?:input|output|inout)\s+(?:wire\s+)?(\[\d+:\d+\]\s*)?([^;]+);", netlist,
                                 re.M):
        width = 1
        if bus:
            high, low = map(int, re.findall(r"\d+", bus))
            width = abs(high - low) + 1
        for name in names.split(","):
            widths[name.strip()] = width
    if not widths:
        raise FlowError("routed netlist: no ports")
    return widths


def check_channels(netlist, channels):
    """The routed netlist must have the range and select ports of its channel count."""
    widths = port_widths(netlist)
    expected = {"range": 2 * channels, "sel1": channels, "sel2": channels, "sel3": channels}
    for name, width in expected.items():
        if widths.get(name) != width:
            raise FlowError(f"routed netlist: {name} has {widths.get(name, 0)} bits, {channels} channels need {width}")


# FLOW STEPS
def make_variables(channels):
    """Flow variables of one build. The one-channel build keeps the module's default parameter."""
    variables = [f"FLOW_VARIANT={VARIANTS[channels]}"]
    if channels != 1:
        variables.append(f"VERILOG_TOP_PARAMS=Channels {channels}")
    return variables


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return value


def orfs(out, channels, arguments, log):
    home = environment("FLOW_HOME")
    command = ["make", "-f", f"{home}/Makefile", f"FLOW_HOME={home}", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={out / 'orfs'}", *make_variables(channels), f"NUM_CORES={CORES}", *arguments]

    # The flow runs in the run folder, so that nothing it writes lands in $FLOW_HOME.
    with open(log, "w") as sink:
        result = subprocess.run(command, cwd=out, stdout=sink, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"make {' '.join(arguments)} failed, see {log}")
    return read(log)


def settings(out, channels, names):
    text = orfs(out, channels, ["-s", *(f"print-{name}" for name in names)], out / "settings.log")
    values = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def timing(out, library, liberty, results):
    report = out / f"sta_{library}.rpt"
    if len(liberty.split()) != 1:
        raise FlowError(f"{library}: one Liberty file expected, not {liberty!r}")
    env = dict(os.environ, STA_LIBERTY=liberty, STA_DB=f"{results}/6_final.odb", STA_SDC=str(SDC),
               STA_SPEF=f"{results}/6_final.spef")
    with open(report, "w") as sink:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                                cwd=out, env=env, stdout=sink, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"timing at {library} failed, see {report}")
    return read(report)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="run.py", description="The sequencer through the OpenROAD flow.")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--channels", type=int, choices=sorted(VARIANTS), default=1)
    return parser.parse_args(argv[1:])


def main(argv):
    try:
        options = arguments(argv)
    except SystemExit as stop:
        return stop.code
    out = options.run_folder.resolve()
    start = time.monotonic()
    try:
        environment("PDK_ROOT")
        out.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(out / "orfs", ignore_errors=True)

        orfs(out, options.channels, ["finish"], out / "flow.log")
        names = [f"{library.upper()}_LIB_FILES" for library in LIBRARIES]
        paths = settings(out, options.channels, ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS", *names))
        if sorted(paths["CORNERS"].split()) != sorted(LIBRARIES):
            raise FlowError(f"the flow repairs at {paths['CORNERS']}, not at the timed {', '.join(LIBRARIES)}")
        check_channels(read(f"{paths['RESULTS_DIR']}/6_final.v"), options.channels)
        reports = {library: timing(out, library, paths[name], paths["RESULTS_DIR"])
                   for library, name in zip(LIBRARIES, names)}
        result = figures(read(f"{paths['REPORTS_DIR']}/5_route_drc.rpt"), read(f"{paths['LOG_DIR']}/5_2_route.log"),
                         reports)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    result["run_time_s"] = round(time.monotonic() - start)
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
