# Merge parallel fingers of an extracted netlist

import re
import sys
from collections import OrderedDict
from pathlib import Path

from thimod.netlist import logical_lines

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """The extracted netlist cannot be read."""


def parameters(tokens):
    found = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals:
            raise NetlistError(f"{token!r} is not name=value")
        found[name.lower()] = value
    return found


def merge(text):
    """Fingers with the same model, length and terminals become one device with nf fingers.

    Drain and source are taken as a pair in either order. A device whose four terminals
    share one net carries no current and no charge, so it is left out. Capacitors
    between the same two nets are summed.
    """
    lines = logical_lines(text)
    output = []
    devices = OrderedDict()
    capacitors = OrderedDict()
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("."):
            output.append(("line", line))
            continue
        kind = tokens[0][0].lower()
        if kind == "x" and len(tokens) > 5 and MOSFET.match(tokens[5]):
            drain, gate, source, body, model = tokens[1:6]
            values = parameters(tokens[6:])
            if "w" not in values or "l" not in values:
                raise NetlistError(f"{tokens[0]} has no w or l")
            if len({drain, gate, source, body}) == 1:
                continue
            ends = tuple(sorted((drain, source)))
            key = (model, values["l"], gate, body, ends)
            if key not in devices:
                devices[key] = {"first": (drain, source), "values": {name: 0.0 for name in SUMMED}, "fingers": 0}
                output.append(("device", key))
            merged = devices[key]
            swapped = (drain, source) != merged["first"]
            for name in SUMMED:
                taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
                merged["values"][name] += float(values.get(taken, 0.0))
            merged["fingers"] += int(float(values.get("nf", 1)))
        elif kind == "c" and len(tokens) == 4:
            nets = tuple(sorted(tokens[1:3]))
            if nets[0] == nets[1]:
                continue
            if nets not in capacitors:
                capacitors[nets] = 0.0
                output.append(("capacitor", nets))
            capacitors[nets] += float(tokens[3])
        else:
            output.append(("line", line))

    written = []
    count = 0
    for kind, item in output:
        if kind == "line":
            written.append(item)
        elif kind == "device":
            model, length, gate, body, _ = item
            merged = devices[item]
            drain, source = merged["first"]
            sizes = " ".join(f"{name}={merged['values'][name]:.6g}" for name in SUMMED)
            written.append(f"Xmerged{count} {drain} {gate} {source} {body} {model} {sizes} l={length} nf={merged['fingers']}")
            count += 1
        else:
            written.append(f"Cmerged{count} {item[0]} {item[1]} {capacitors[item]:.6g}")
            count += 1
    return "\n".join(written) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m thimod.merge_fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    if not source.is_file():
        print(f"error: no extracted netlist at {source}", file=sys.stderr)
        return 1
    try:
        text = merge(source.read_text())
    except NetlistError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* made by python3 -m thimod.merge_fingers from {source}\n" + text)
    before = sum(1 for line in logical_lines(source.read_text()) if line[:1].lower() in "xc")
    after = sum(1 for line in text.splitlines() if line[:1].lower() in "xc")
    print(f"wrote {target}: {before} devices and capacitors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
