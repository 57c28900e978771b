#!/usr/bin/env python3
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/ctia_seq.sv", "model/ctia_model.sv", "tests/sequencer/ctia_seq_tb.sv"]
TOP = "ctia_seq_tb"
PLUSARGS = ["+ctia_noise=0", "+ctia_seed=1"]
FIGURES = ("failures", "reset_unknowns")
SENTINEL = "sequencer bench complete"
SHOWN_MISSES = 100


class BenchError(Exception):
    pass


def read_log(text):
    """Figures of a bench log that ran to its end, else BenchError."""
    figures = {}
    misses = 0
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("miss"):
            misses += 1
        if line == SENTINEL:
            finished = True
            continue
        name, separator, value = line.partition(" = ")
        if not separator or name not in FIGURES:
            continue
        if finished:
            raise BenchError(f"{name} printed after the end of the bench")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"unreadable figure: {line}")
        figures[name] = int(value)

    if not finished:
        raise BenchError("the bench did not run to its end")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("no figure for " + ", ".join(missing))
    if misses != figures["failures"]:
        raise BenchError(f"{misses} miss lines against {figures['failures']} failures")
    return figures


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def main(argv):
    if len(argv) != 2:
        print("usage: run.py BUILD_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"

    try:
        run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *SOURCES], folder / "compile.log")
        text = run(["vvp", "-n", str(image), *PLUSARGS], folder / "sequencer.log")
        figures = read_log(text)
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    # Misses and notes, then the figures, which signoff reads.
    shown = 0
    for line in text.splitlines():
        if line.startswith("miss"):
            shown += 1
            if shown > SHOWN_MISSES:
                continue
        elif " = " in line or line == SENTINEL or "$finish" in line:
            continue
        print(line)
    if shown > SHOWN_MISSES:
        print(f"{shown - SHOWN_MISSES} more misses in {folder / 'sequencer.log'}")
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
