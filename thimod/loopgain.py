"""Loop gain from a two-run injection

The loop_gain bench breaks each loop at a 0 V source. One AC run drives that
source (voltage injection), a second drives a current into its load side
(current injection). With a the driver side and b the load side of the break,

    Tv = -v(a) / v(b),   Ti = -i / (1 + i),   T = (Tv Ti - 1) / (Tv + Ti + 2)

where i is the AC current through the source from a to b (Tian et al., "Striving
for small-signal stability", IEEE Circuits and Devices Magazine, 2001). A
differential loop is driven in antiphase on both sides and read as differences.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

OP_TOLERANCE_V = 0.05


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
        found.append((crossing, 180.0 + phase[index] + share * (phase[index + 1] - phase[index])))
    return Margin(ugf_hz=found[-1][0], pm_deg=min(pm for _, pm in found))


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
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise LoopError(f"no run folder at {folder!s:.200}")
        for entry in arguments.settings:
            setting, _, loops = entry.partition(":")
            worst = check_operating_point(folder / f"{setting}_op.txt")
            print(f"{setting}: op-amp outputs within {worst * 1e3:.1f} mV of VCM")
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
