#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/ctia_seq.sv", "model/ctia_model.sv", "tests/sequencer/ctia_seq_tb.sv"]
TOP = "ctia_seq_tb"
PLUSARGS = ["+ctia_noise=0", "+ctia_seed=1"]
CHANNELS = (1, 2)
FIGURES = ("failures", "reset_unknowns")
SENTINEL = "sequencer bench complete"
SHOWN_MISSES = 100


class BenchError(Exception):
    pass


def read_log(text, channels=1):
    """Figures of a bench log that ran to its end with the given channel count, else BenchError."""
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
        if not separator or name not in ("channels", *FIGURES):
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
    missing = [name for name in ("channels", *FIGURES) if name not in figures]
    if missing:
        raise BenchError("no figure for " + ", ".join(missing))
    if figures["channels"] != channels:
        raise BenchError(f"the bench ran {figures['channels']} channels, not {channels}")
    if misses != figures["failures"]:
        raise BenchError(f"{misses} miss lines against {figures['failures']} failures")
    return {name: figures[name] for name in FIGURES}


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def arguments(argv):
    parser = argparse.ArgumentParser(prog="run.py", description="The sequencer bench and reset test in Icarus.")
    parser.add_argument("build_folder", type=Path)
    parser.add_argument("--channels", type=int, choices=CHANNELS, default=1)
    return parser.parse_args(argv[1:])


def compile_command(image, channels):
    return ["iverilog", "-g2012", "-Wall", "-P", f"{TOP}.Channels={channels}", "-s", TOP, "-o", str(image),
            *SOURCES]


def main(argv):
    try:
        options = arguments(argv)
    except SystemExit as stop:
        return stop.code
    folder = options.build_folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"

    try:
        run(compile_command(image, options.channels), folder / "compile.log")
        text = run(["vvp", "-n", str(image), *PLUSARGS], folder / "sequencer.log")
        figures = read_log(text, options.channels)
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
