"""SPICE netlist text"""

from pathlib import Path


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def corner_deck(deck, header, cells, top):
    """A bench deck with the run's models, cells and top level in place of its own.

    The header sets the corner's supply, so the deck's own .param vdd is dropped:
    a later .param wins in ngspice and would hold every corner at the typical supply.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    written = [lines[0]]
    cells_included = False
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".lib"]:
            written.append(f".include {header}")
        elif words[:1] == [".param"] and words[1].lower().startswith("vdd="):
            continue
        elif words[:1] == [".include"] and Path(words[1]).parent.name == "cells":
            if Path(words[1]).name == Path(top).name or Path(words[1]).stem == "thimod_modulator":
                written.append(f".include {top}")
            elif not cells_included:
                written.append(f".include {cells}")
                cells_included = True
        elif words[:1] == [".include"]:
            written.append(f".include {(deck.parent / words[1]).resolve()}")
        else:
            written.append(line)
    return "\n".join(written) + "\n"
