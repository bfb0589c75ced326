"""Common-mode settling after a VCM step

A node's final value is its mean over the last --final ns of a step's window.
The settling time runs from the step until the node stays within --tolerance of
that value, so a node that rings through the window reads the whole window. The
deviation from the final value splits into lobes of one sign, with a hysteresis
of a quarter of --floor so that noise about zero does not split a lobe, and the
ringing ratio is the largest |lobe k+2| / |lobe k| after the first lobe (the
approach or the kick) over lobes of at least --floor, the decay over one period.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("output_cm1", "output_cm2", "stage1_cm1", "stage1_cm2", "input_cm1", "vcm")


class StepError(ValueError):
    """The record cannot be read as a common-mode step."""


def read_record(path):
    """wrdata of a transient: time and value for each vector. Returns time and the vectors by name."""
    path = Path(path)
    if not path.is_file():
        raise StepError(f"no record at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise StepError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != 2 * len(COLUMNS) or table.shape[0] < 100:
        raise StepError(f"{path} has shape {table.shape}, {len(COLUMNS)} vectors expected")
    if not np.all(np.isfinite(table)):
        raise StepError(f"{path} holds samples that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise StepError(f"the time in {path} does not rise")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def window(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 50:
        raise StepError(f"the record holds {np.count_nonzero(inside)} samples from {start * 1e9:.0f} to {end * 1e9:.0f} ns")
    return time[inside] - start, values[inside]


def final_value(time, values, final):
    tail = time >= time[-1] - final
    return float(np.mean(values[tail]))


def settling_time(time, values, tolerance, final):
    """Time from the window's start until the values stay within tolerance of their final value."""
    deviation = values - final_value(time, values, final)
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    return 0.0 if len(outside) == 0 else float(time[outside[-1]])


def lobes(deviation, hysteresis):
    """Peak of each run of one sign of the deviation, in order. A run ends only where the deviation
    passes the hysteresis on the other side of zero, so noise about zero does not split a lobe."""
    peaks = []
    sign = 0
    for value in deviation:
        now = 1 if value > hysteresis else -1 if value < -hysteresis else sign
        if now == 0:
            continue
        if now != sign:
            peaks.append(0.0)
            sign = now
        if value * sign > abs(peaks[-1]):
            peaks[-1] = float(value)
    return peaks


def ringing_ratio(time, values, floor, final):
    """Largest decay over one period, |lobe k+2| / |lobe k|, over the lobes after the first."""
    peaks = lobes(values - final_value(time, values, final), floor / 4)
    ratios = [abs(peaks[k + 2]) / abs(peaks[k]) for k in range(1, len(peaks) - 2) if abs(peaks[k]) >= floor]
    return max(ratios, default=0.0)


def figures(time, nodes, arguments):
    down, up, end = (value * 1e-9 for value in (arguments.down, arguments.up, arguments.end))
    if not 0 < down < up < end or end > time[-1] + 1e-12:
        raise StepError(f"steps at {arguments.down} and {arguments.up} ns with the end at {arguments.end} ns do not fit a record of {time[-1] * 1e9:.0f} ns")
    tolerance, floor, final = arguments.tolerance * 1e-3, arguments.floor * 1e-3, arguments.final * 1e-9

    # Check that VCM steps by the step and back
    before = final_value(*window(time, nodes["vcm"], 0.5 * down, down), final)
    for start, stop, size in ((down, up, arguments.step), (up, end, 0.0)):
        after = final_value(*window(time, nodes["vcm"], start, stop), final)
        if abs((after - before) * 1e3 - size) > 1.0:
            raise StepError(f"VCM moved by {(after - before) * 1e3:.1f} mV at {start * 1e9:.0f} ns, not by {size:.0f} mV")

    # Check that op-amp 1's inputs start where the bench put them
    offset = final_value(*window(time, nodes["input_cm1"] - nodes["vcm"], 0.5 * down, down), final) * 1e3
    if abs(offset - arguments.input_offset) > 2.0:
        raise StepError(f"op-amp 1's inputs start {offset:+.1f} mV from VCM, not {arguments.input_offset:+.0f} mV")

    found = {}
    for amp in (1, 2):
        settle = {"output": 0.0, "stage1": 0.0}
        ratio = 0.0
        for start, stop in ((down, up), (up, end)):
            for node in settle:
                t, values = window(time, nodes[f"{node}_cm{amp}"], start, stop)
                settle[node] = max(settle[node], settling_time(t, values, tolerance, final))
                ratio = max(ratio, ringing_ratio(t, values, floor, final))
        found[f"amp{amp}_output_cm_settle_ns"] = settle["output"] * 1e9
        found[f"amp{amp}_stage1_cm_settle_ns"] = settle["stage1"] * 1e9
        found[f"amp{amp}_cm_ringing_ratio"] = ratio
    for name, value in found.items():
        if not math.isfinite(value):
            raise StepError(f"{name} came out as {value}, so no figure is printed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.cm_step")
    parser.add_argument("--file", default="cm_step.txt", help="record in the run folder")
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--down", type=float, default=100.0, help="first step, ns")
    parser.add_argument("--up", type=float, default=500.0, help="step back, ns")
    parser.add_argument("--end", type=float, default=900.0, help="end of the record, ns")
    parser.add_argument("--step", type=float, default=-30.0, help="VCM step, mV")
    parser.add_argument("--input-offset", type=float, default=-50.0, help="op-amp 1's input common mode against VCM before the step, mV")
    parser.add_argument("--tolerance", type=float, default=1.0, help="settling band, mV")
    parser.add_argument("--floor", type=float, default=0.2, help="least lobe that starts a ringing ratio, mV")
    parser.add_argument("--final", type=float, default=20.0, help="span that gives a step's final value, ns")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", ""))
    try:
        if not str(folder) or not folder.is_dir():
            raise StepError(f"no run folder at {folder!s:.200}")
        print(f"reading {arguments.file}: VCM steps {arguments.step:.0f} mV at {arguments.down:.0f} ns and back at {arguments.up:.0f} ns")
        time, nodes = read_record(folder / arguments.file)
        found = figures(time, nodes, arguments)
    except StepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
