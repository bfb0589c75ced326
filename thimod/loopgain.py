"""Loop gain from a two-run injection

The loop_gain bench breaks each loop at a 0 V source. One AC run drives that
source (voltage injection), a second drives a current into its load side
(current injection). With a the driver side and b the load side of the break,

    Tv = -v(a) / v(b),   Ti = -i / (1 + i),   T = (Tv Ti - 1) / (Tv + Ti + 2)

where i is the AC current through the source from a to b (Tian et al., "Striving
for small-signal stability", IEEE Circuits and Devices Magazine, 2001). A
differential loop is driven in antiphase on both sides and read as differences.

A margin read at the crossing shows stability only if the opened loop has no
right-half-plane pole. Such poles show as a phase that passes 180 degrees while
the gain is still above 0 dB below the crossing (a loop that is stable only
because its gain is high, which a fall in that gain would undo), and such a loop
is refused rather than given a margin.

The bench sets op-amp 1's input common mode for each setting (VCM, 50 mV below,
50 mV above), and the input common mode it reached is checked against that.

The breaks live in the bench, in copies of the netlists written into the run
folder: each op-amp output reaches its integrator through a net NAME_amp, and
each common-mode loop reaches the gates that it drives through a net
cmfbN_load. The cut is found by connectivity, so it works on the extracted
op-amp as long as its layout labels cmfb1_gate and cmfb2_gate.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thimod.netlist import corner_deck, logical_lines

OP_TOLERANCE_V = 0.05
# op-amp 1's input common mode against VCM for each setting of the bench, and how close it must be
INPUT_TARGETS_V = {"nominal": 0.0, "low_cm": -0.05, "high_cm": 0.05}
INPUT_TOLERANCE_V = 0.002
OPAMP = "thimod_opamp"
TOP = "thimod_modulator"
COMMON_MODE_NETS = ("cmfb1_gate", "cmfb2_gate")
MOSFET_MODEL = re.compile(r"sky130_fd_pr__[np]fet_")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class LoopError(ValueError):
    """A loop cannot be measured from what the bench wrote."""


@dataclass(frozen=True)
class Margin:
    ugf_hz: float
    pm_deg: float


def read_complex(path, count):
    """Columns of wrdata: frequency, then real and imaginary parts for each vector."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no AC data at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != 3 * count or table.shape[0] < 10:
        raise LoopError(f"{path} has shape {table.shape}, {count} complex vectors expected")
    frequency = table[:, 0]
    vectors = [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]
    return frequency, vectors


def loop_gain(voltages, currents):
    """T from the two runs. voltages: a_p, a_n, b_p, b_n (a_n, b_n zero if single); currents: i_p, i_n."""
    a_p, a_n, b_p, b_n = voltages
    i_p, i_n = currents
    forward = b_p - b_n
    if np.any(np.abs(forward) == 0):
        raise LoopError("the load side of the break carries no signal, so the injection did not reach it")
    voltage_gain = -(a_p - a_n) / forward
    differential = i_p - i_n
    sides = 2.0 if np.any(i_n != 0) else 1.0
    current_gain = -differential / (sides + differential)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def margins(frequency, gain):
    """UGF at the highest fall through 0 dB, and the least phase margin over every fall."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain is {magnitude[0]:.1f} dB at {frequency[0]:.3g} Hz, so it has no unity-gain frequency")
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if len(falls) == 0:
        raise LoopError(f"the loop gain stays above 0 dB up to {frequency[-1]:.3g} Hz")
    found = []
    for index in falls:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        logs = np.log10(frequency[index : index + 2])
        crossing = 10 ** (logs[0] + share * (logs[1] - logs[0]))
        # Read the crossing's phase in (-360, 0], so that a phase unwrapped through a full turn
        # reads as the same angle; a phase that passed 180 degrees with gain is refused below
        at = phase[index] + share * (phase[index + 1] - phase[index])
        at = at - 360.0 * np.ceil(at / 360.0)
        found.append((crossing, 180.0 + at))
    # Below the last crossing, wherever the loop still has gain, the phase must stay short of
    # 180 degrees. If it passes, the opened loop has right-half-plane poles: the closed loop is at
    # best conditionally stable, and no margin read at a crossing says so.
    last = found[-1][0]
    passing = np.flatnonzero((frequency < last) & (magnitude > 0) & (np.abs(phase) >= 180.0))
    if len(passing):
        k = passing[0]
        raise LoopError(
            f"the phase passes 180 degrees at {frequency[k]:.3g} Hz while the loop gain is {magnitude[k]:.1f} dB, "
            f"below the {last:.3g} Hz crossing: the opened loop has right-half-plane poles, so the loop is at best "
            "conditionally stable and no margin is given")
    return Margin(ugf_hz=last, pm_deg=min(pm for _, pm in found))


def check_operating_point(path):
    """Every op-amp output within 50 mV of VCM. wrdata of op values: (x, value) pairs, VCM last."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no operating point at {path}")
    try:
        values = np.loadtxt(path, ndmin=2)[0, 1::2]
    except (ValueError, IndexError) as error:
        raise LoopError(f"{path} is not an operating-point table: {error}") from None
    if len(values) < 2:
        raise LoopError(f"{path} holds no op-amp output besides VCM")
    outputs, vcm = values[:-1], values[-1]
    worst = float(np.max(np.abs(outputs - vcm)))
    if worst > OP_TOLERANCE_V:
        raise LoopError(f"an op-amp output sits {worst * 1e3:.0f} mV from VCM in {path.name}, so no loop is measured there")
    return worst


def check_input_common_mode(path, target):
    """op-amp 1's input common mode against VCM, within INPUT_TOLERANCE_V of target. wrdata: x1p, x1n, VCM."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"no input common mode at {path}")
    try:
        values = np.loadtxt(path, ndmin=2)[0, 1::2]
    except (ValueError, IndexError) as error:
        raise LoopError(f"{path} is not an input table: {error}") from None
    if len(values) != 3 or not np.all(np.isfinite(values)):
        raise LoopError(f"{path} does not hold x1p, x1n and VCM")
    offset = float((values[0] + values[1]) / 2 - values[2])
    if abs(offset - target) > INPUT_TOLERANCE_V:
        raise LoopError(f"op-amp 1's inputs sit {offset * 1e3:+.1f} mV from VCM in {path.name}, not {target * 1e3:+.0f} mV")
    return offset


def subcircuit_span(lines, name):
    """Index of the .subckt line of NAME and of its .ends."""
    start = next((index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name] or line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise LoopError(f"the netlist holds no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f"subcircuit {name} has no .ends")
    return start, end


def cut_common_mode_loops(text):
    """Move every gate that cmfbN_gate drives, other than its own diode's, to a new net cmfbN_load."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, OPAMP)
    moved = {net: 0 for net in COMMON_MODE_NETS}
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if len(tokens) < 6 or tokens[0][0].lower() != "x" or not MOSFET_MODEL.match(tokens[5]):
            continue
        drain, gate, source = tokens[1:4]
        if gate in moved and gate not in (drain, source):
            tokens[2] = gate.replace("_gate", "_load")
            moved[gate] += 1
            lines[index] = " ".join(tokens)
    for net, count in moved.items():
        if count < 2:
            raise LoopError(f"{net} drives {count} gates besides its diode in {OPAMP}, so its loop cannot be cut there (is the net labelled?)")
    return "\n".join(lines) + "\n"


def cut_integrator_loops(text):
    """Give each op-amp output of the top level a net of its own, NAME_amp."""
    lines = logical_lines(text)
    start, end = subcircuit_span(lines, TOP)
    outputs = []
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if tokens and tokens[0][0].lower() == "x" and tokens[-1] == OPAMP:
            if len(tokens) != 11:
                raise LoopError(f"{tokens[0]} has {len(tokens) - 2} connections, {OPAMP} has 9")
            outputs += tokens[3:5]
            tokens[3:5] = [f"{net}_amp" for net in tokens[3:5]]
            lines[index] = " ".join(tokens)
    if sorted(outputs) != ["y1n", "y1p", "y2n", "y2p"]:
        raise LoopError(f"the op-amp outputs of {TOP} are {outputs}, not y1p, y1n, y2p and y2n")
    return "\n".join(lines) + "\n"


def bench_deck(deck, header, top):
    """The bench deck with its models and cells replaced by the run's header and the cut netlists."""
    deck = Path(deck)
    if not deck.is_file():
        raise LoopError(f"no bench deck at {deck}")
    return corner_deck(deck, header, "cells_cut.spice", "top_cut.spice")


def simulate(folder, deck, netlist, header, top):
    """Write the cut netlists and the deck into the run folder, and run ngspice there."""
    for path, what in ((netlist, "cell netlist"), (header, "model header"), (top, "top level")):
        if not path or not Path(path).is_file():
            raise LoopError(f"no {what} at {path!s:.200}")
    (folder / "cells_cut.spice").write_text(cut_common_mode_loops(Path(netlist).read_text()))
    (folder / "top_cut.spice").write_text(cut_integrator_loops(Path(top).read_text()))
    (folder / "loop_gain.sp").write_text(bench_deck(deck, Path(header).resolve(), top))
    (folder / ".spiceinit").write_text(SPICEINIT)
    print("running the loop-gain deck (three operating points, 36 AC sweeps)", flush=True)
    done = subprocess.run(["ngspice", "-b", "-o", "loop_gain.log", "loop_gain.sp"], cwd=folder)
    log = (folder / "loop_gain.log").read_text(errors="replace") if (folder / "loop_gain.log").is_file() else ""
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "no such" in line.lower()]
    if done.returncode != 0 or errors:
        raise LoopError(f"ngspice failed on the loop-gain deck (exit {done.returncode}): {'; '.join(errors[:3])}")
    times = [line for line in log.splitlines() if "analysis time" in line.lower()]
    if times:
        print(times[-1].strip())


def measure(folder, setting, loop):
    differential = "cmfb" not in loop
    _, voltages = read_complex(folder / f"{setting}_{loop}_v.txt", 4 if differential else 2)
    frequency, currents = read_complex(folder / f"{setting}_{loop}_i.txt", 2 if differential else 1)
    if not differential:
        zero = np.zeros_like(frequency, dtype=complex)
        voltages = [voltages[0], zero, voltages[1], zero]
        currents = [currents[0], zero]
    return margins(frequency, loop_gain(voltages, currents))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.loopgain")
    parser.add_argument("settings", nargs="+", help="SETTING:LOOP,LOOP,... where SETTING nominal prints plain names")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--simulate", metavar="DECK", help="cut the loops and run this deck in the run folder first")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cell netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--top", default="cells/thimod_modulator.spice", help="top-level netlist")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise LoopError(f"no run folder at {folder!s:.200}")
        if arguments.simulate:
            simulate(folder, arguments.simulate, arguments.netlist, arguments.header, arguments.top)
        for entry in arguments.settings:
            setting, _, loops = entry.partition(":")
            worst = check_operating_point(folder / f"{setting}_op.txt")
            inputs = ""
            if setting in INPUT_TARGETS_V:
                offset = check_input_common_mode(folder / f"{setting}_input.txt", INPUT_TARGETS_V[setting])
                inputs = f", op-amp 1's inputs {offset * 1e3:+.1f} mV from VCM"
            print(f"{setting}: op-amp outputs within {worst * 1e3:.1f} mV of VCM{inputs}")
            suffix = "" if setting == "nominal" else f"_{setting}"
            for loop in loops.split(","):
                found = measure(folder, setting, loop)
                print(f"{loop}{suffix}_ugf_mhz = {found.ugf_hz / 1e6:.3f}")
                print(f"{loop}{suffix}_pm_deg = {found.pm_deg:.2f}")
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
