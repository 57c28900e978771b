import sys
from pathlib import Path

from ctia_sf_wells import junctions

TITLE = "* {cell}, extracted by Magic, parallel fingers merged by layout/netlists.py"


def statements(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# Magic writes every finger and every unit of a transistor as a device of its own. Fingers and units that share their
# nets, model, length and width are written as one device with m copies of their mean junctions, which ngspice solves
# in about half the time and with the same currents. The kit's mismatch divides by sqrt(mult), so mult is set to the same
# count, and one draw of the merged device has the spread of its fingers' mean. Merging into one wider device with nf
# fingers instead moved the bias's currents by up to 4%, since the kit's bins and width terms then see the whole width.
# Every capacitance is kept.
def merged(text):
    """Magic's netlist with parallel fingers merged, and the number of devices before and after."""
    out, groups, count = [], {}, 0
    for line in statements(text):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
            out.append(line)
            continue
        count += 1
        drain, gate, source, body, model = words[1:6]
        values = dict(word.split("=") for word in words[6:])
        if set(values) != {"ad", "pd", "as", "ps", "w", "l"}:
            raise SystemExit(f"netlists: unexpected parameters in {line}")
        key = (frozenset((drain, source)), gate, body, model, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"line": len(out), "words": words[:6], "values": values, "fingers": 0,
                           "sums": dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)}
            out.append(None)
        group = groups[key]
        group["fingers"] += 1
        # A finger drawn the other way round brings its drain junction to the merged device's source.
        flipped = drain != group["words"][1]
        for name in group["sums"]:
            side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flipped else name
            group["sums"][side] += float(values[name])
    for group in groups.values():
        sums, copies = group["sums"], group["fingers"]
        junction = " ".join(f"{name}={sums[name] / copies:.6g}" for name in ("ad", "pd", "as", "ps"))
        values = group["values"]
        out[group["line"]] = " ".join(group["words"]) + f" {junction} w={values['w']} l={values['l']}"
        if copies > 1:
            out[group["line"]] += f" m={copies} mult={copies}"
    return out, count, len(groups)


def main(layout_folder, magic_folder, out_folder, cells):
    out_folder.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        source = magic_folder / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"netlists: {source} is missing")
        text = source.read_text()
        lines, before, after = merged(text)
        while lines and not lines[0].lower().startswith(".subckt"):
            lines.pop(0)
        end = max(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
        extra = junctions(layout_folder / f"{cell}.gds", text) if cell == "ctia_sf" else []
        body = [TITLE.format(cell=cell), f"* {before} transistors in Magic's netlist, {after} here"]
        (out_folder / f"{cell}.spice").write_text("\n".join(body + lines[:end] + extra + lines[end:]) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: netlists.py LAYOUT_FOLDER MAGIC_FOLDER OUT_FOLDER CELL ...")
    main(Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4:])
