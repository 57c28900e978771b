from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"

# Estimated wire loads (Cw_, Rw_) are the only lumped elements allowed in a cell, and only in the levels that wire the
# leaves. Every device is an instance of a kit device or of another cell.
ESTIMATES = ("cw_", "rw_")


def elements(text):
    """Element names of a SPICE text, with continuation lines and comments left out."""
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*+.":
            continue
        yield line.split()[0]


def ideal_elements(text, allowed=ESTIMATES):
    found = []
    for name in elements(text):
        lowered = name.lower()
        if lowered.startswith("x"):
            continue
        if allowed and lowered.startswith(allowed):
            continue
        found.append(name)
    return found


@pytest.mark.parametrize("path", sorted(CELLS.glob("*.spice")), ids=lambda path: path.name)
def test_cell_holds_no_source_or_ideal_element(path):
    assert ideal_elements(path.read_text()) == []


def test_cells_are_there():
    assert len(list(CELLS.glob("*.spice"))) >= 6


@pytest.mark.parametrize("line", [
    "Vloop vo fb dc 0 ac 0",
    "Iloop vss fb dc 0 ac 0",
    "Eamp out 0 inp inn 1e5",
    "Bsrc out 0 v = v(in)",
    "R1 a b 10k",
    "C1 a b 1p",
    "S1 a b c d swmodel",
    "Mn d g s b nmos W=1 L=1",
])
def test_source_and_ideal_elements_are_found(line):
    text = f".subckt cell a b\nXM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1\n{line}\n.ends cell\n"
    assert ideal_elements(text) == [line.split()[0]]


def test_estimates_and_comments_pass():
    text = (".subckt cell a b\n* Vnot a source\nCw_a a vss 10f   ; wire\nRw_a a b 5   ; wire\n"
            "+ continued\n.ends cell\n")
    assert ideal_elements(text) == []
    assert ideal_elements(text, allowed=()) == ["Cw_a", "Rw_a"]


# LEAVES
# The drawn cells are leaves: besides kit devices they hold only subcircuits defined in their own file, so that each
# is drawn once and the levels above only wire them.
LEAVES = ("ctia_ls", "ctia_bias", "ctia_ota", "ctia_bank", "ctia_cds", "ctia_sf")


def instantiated_cells(text):
    """Names of the project's cells that a SPICE text instantiates."""
    found = set()
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = [word for word in line.split() if "=" not in word]
        if words[-1].startswith("ctia_"):
            found.add(words[-1])
    return found


def defined_cells(text):
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}


# A drawn leaf is matched against its layout, so it holds no estimate either: its wiring comes from the extraction.
@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_holds_no_estimate(leaf):
    assert ideal_elements((CELLS / f"{leaf}.spice").read_text(), allowed=()) == []


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_instantiates_no_other_cell(leaf):
    text = (CELLS / f"{leaf}.spice").read_text()
    assert instantiated_cells(text) <= defined_cells(text)


def test_a_level_shifter_inside_a_leaf_is_found():
    text = ".subckt ctia_sf vdda vss in out\nXls vdda vddd vss a b c ctia_ls\n.ends ctia_sf\n"
    assert instantiated_cells(text) - defined_cells(text) == {"ctia_ls"}
