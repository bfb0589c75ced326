"""Junction geometry of every MOSFET in the cells"""

import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOSFET = re.compile(r"^x\S+\s+(?:\S+\s+){4}sky130_fd_pr__[np]fet_\S+\s", re.IGNORECASE)


def mosfet_lines():
    found = []
    for path in sorted(CELLS.glob("*.spice")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if MOSFET.match(line):
                found.append((f"{path.name}:{number}", line.split(" $ ")[0]))
    return found


def parameter(line, name):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)", line)
    return float(match.group(1)) if match else None


def test_cells_hold_mosfets():
    print(f"reading MOSFET lines of {CELLS}")
    assert len(mosfet_lines()) > 100


@pytest.mark.parametrize("place, line", mosfet_lines())
def test_perimeters_include_the_gate_edge(place, line):
    width, fingers = parameter(line, "w"), parameter(line, "nf")
    assert width is not None and fingers is not None, f"{place} gives no w or nf"
    for name in ("ad", "as", "pd", "ps"):
        assert parameter(line, name) is not None, f"{place} gives no {name}"
    finger = width / fingers
    for name in ("pd", "ps"):
        assert parameter(line, name) >= finger, f"{place}: {name} {parameter(line, name)} is below one finger's width {finger}"


def test_a_short_perimeter_is_caught():
    line = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74"
    assert MOSFET.match(line)
    assert parameter(line, "pd") < parameter(line, "w") / parameter(line, "nf")
