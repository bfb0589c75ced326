"""Junction geometry of every MOSFET in the cells, and the ports of every instance"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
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


def logical_lines(path):
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def cell_ports():
    ports = {}
    for path in sorted(CELLS.glob("*.spice")):
        for _, line in logical_lines(path):
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def cell_instances():
    found = []
    decks = sorted(CELLS.glob("*.spice")) + sorted((ROOT / "benches").rglob("*.sp*"))
    for path in decks:
        for number, line in logical_lines(path):
            words = line.split(" $ ")[0].split()
            names = [word for word in words if word.startswith("thimod_")]
            if words and words[0].lower().startswith("x") and names:
                nodes = words[1 : words.index(names[0])]
                found.append((f"{path.relative_to(ROOT)}:{number}", names[0], len(nodes)))
    return found


def test_power_down_reaches_the_clocked_blocks():
    print("reading the ports of the clock buffer and the flip-flop")
    ports = cell_ports()
    assert ports["thimod_clkbuf"] == ["clk_in", "pd", "clk", "vdd", "vss"]
    assert ports["thimod_dff"] == ["d", "clk", "pd", "q", "qb", "vdd", "vss"]


@pytest.mark.parametrize("place, cell, count", cell_instances())
def test_instances_match_their_cell(place, cell, count):
    ports = cell_ports()
    assert cell in ports, f"{place} instantiates {cell}, which no cell defines"
    assert count == len(ports[cell]), f"{place} gives {cell} {count} nodes, the cell has {len(ports[cell])} ports"


def element_geometries(text, parameters=None):
    """(model, w, l) of every kit resistor and MIM capacitor in a netlist, .param values put in."""
    parameters = dict(parameters or {})
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words[:1] == [".param"]:
            parameters.update(word.split("=", 1) for word in words[1:] if "=" in word)
    found = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        model = next((word for word in words if word.startswith(("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim"))), None)
        if model is None or not words[0].lower().startswith("x"):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        value = lambda text: float(parameters.get(text.strip("{}"), text.strip("{}")))
        found.add((model, value(sizes["w"]), value(sizes["l"])))
    return found


def test_bench_copies_of_the_loop_elements_match_the_cells():
    cells = set()
    for name in ("thimod_modulator", "thimod_dac"):
        cells |= element_geometries((ROOT / "cells" / f"{name}.spice").read_text())
    for deck in ("benches/opamp_loop.sp", "benches/opamp_swing.sp", "benches/model/opamp_transfer.sp"):
        copies = element_geometries((ROOT / deck).read_text())
        assert copies, f"{deck} holds no loop elements"
        assert copies <= cells, f"{deck} has elements the cells do not: {sorted(copies - cells)}"


def test_pins_are_buffered_apart_from_the_dac():
    print("reading the top level's flip-flop, DAC and output buffers")
    instances = {}
    for _, line in logical_lines(CELLS / "thimod_modulator.spice"):
        words = line.split(" $ ")[0].split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("thimod_"):
            instances.setdefault(words[-1], []).append(words[1:-1])
    q, qb = instances["thimod_dff"][0][3:5]
    assert instances["thimod_dac"][0][:2] == [q, qb]
    assert not {q, qb} & {"dout", "doutb"}
    assert sorted((nodes[0], nodes[1]) for nodes in instances["thimod_outbuf"]) == [(q, "dout"), (qb, "doutb")]


def test_benches_load_the_pins_equally():
    for deck in ("benches/modulator_harness.spice", "benches/model/integrators.sp"):
        loads = {}
        for line in (ROOT / deck).read_text().splitlines():
            words = line.split()
            if len(words) >= 4 and words[0].lower().startswith("c") and words[1] in ("dout", "doutb") and words[2] == "0":
                loads[words[1]] = words[3]
        print(f"{deck}: {loads}")
        assert loads == {"dout": "150f", "doutb": "150f"}
