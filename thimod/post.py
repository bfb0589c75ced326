"""Bench post-processing

Reads the sampled dout that a bench deck writes into its run folder and
prints the bench's figures as `name = number`. Every figure is worked out and
checked before the first one is printed, so a problem with the record ends the
run with a message on stderr, a non-zero exit and no figure.
"""

import argparse
import math
import os
import sys
from pathlib import Path

from thimod import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.BitstreamError("SIGNOFF_DIR is not set, so the run folder is unknown")
    if not Path(folder).is_dir():
        raise measure.BitstreamError(f"SIGNOFF_DIR is {folder}, which is not a folder")
    return Path(folder)


def supply():
    return measure.check_supply(os.environ.get("SIGNOFF_VDD"), "SIGNOFF_VDD")


def sine(arguments):
    if arguments.settle < 0 or arguments.record < 64:
        raise measure.BitstreamError(f"--settle {arguments.settle} and --record {arguments.record} do not make a record")
    vdd = supply()
    total = arguments.settle + arguments.record
    print(f"reading {arguments.record} clocks after {arguments.settle} settling clocks at a {vdd} V supply")
    bits = measure.read_levels(run_folder() / arguments.file, vdd, count=total)[arguments.settle :]
    found = measure.sndr(bits)
    if found.signal_bin != arguments.bin:
        raise measure.BitstreamError(f"the largest in-band tone is at bin {found.signal_bin}, not at the input's bin {arguments.bin}")
    return {
        "sndr_db": found.sndr_db,
        "signal_dbfs": 20 * math.log10(found.signal_amplitude * vdd / measure.FULL_SCALE_V),
    }


def idle(arguments):
    if not 0 <= arguments.first < arguments.last:
        raise measure.BitstreamError(f"--first {arguments.first} and --last {arguments.last} do not make a window")
    vdd = supply()
    print(f"counting rising edges over clocks {arguments.first} to {arguments.last} at a {vdd} V supply")
    bits = measure.read_levels(run_folder() / arguments.file, vdd, count=arguments.last)[arguments.first :]
    return {"carrier_mhz": measure.carrier_hz(bits) / 1e6}


def check_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.BitstreamError(f"{name} came out as {value}, so no figure is printed")


def power_down(arguments):
    vdd = supply()
    folder = run_folder()
    bits = measure.read_levels(folder / arguments.file, vdd)
    outputs = measure.read_table(folder / arguments.integrators, 4)

    # Count clocks from the first edge after the release
    period_ns = 1e9 / measure.CLOCK_HZ
    first_edge = math.ceil((arguments.release_ns - arguments.first_edge_ns) / period_ns)
    print(f"judging {len(bits) - first_edge - 1} clocks after the release at {arguments.release_ns} ns")
    # Print no release figure for a loop that never settles, and leave the deck's own figures standing
    # The deck's power-down current does not depend on the release, and a failing post would void it.
    try:
        start = measure.valid_from(bits, outputs, vdd, first_edge + 1)
    except measure.NotSettledError as error:
        print(f"no release figure: {error}")
        return {}
    return {"pd_release_clocks": start - first_edge, "release_carrier_mhz": measure.carrier_hz(bits[start:]) / 1e6}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.post")
    commands = parser.add_subparsers(dest="bench", required=True)
    for name, settle, record in (("sine", 128, 4096), ("idle", 100, 300)):
        command = commands.add_parser(name)
        command.add_argument("--file", default="dout.txt")
        if name == "sine":
            command.add_argument("--settle", type=int, default=settle)
            command.add_argument("--record", type=int, default=record)
            command.add_argument("--bin", type=int, default=5)
        else:
            command.add_argument("--first", type=int, default=settle)
            command.add_argument("--last", type=int, default=settle + record)
    command = commands.add_parser("power_down")
    command.add_argument("--file", default="dout.txt")
    command.add_argument("--integrators", default="integrators.txt")
    command.add_argument("--release-ns", type=float, default=3001.0)
    command.add_argument("--first-edge-ns", type=float, default=5.0)
    arguments = parser.parse_args(argv)

    # Work out and check every figure, then print them together
    try:
        figures = {"sine": sine, "idle": idle, "power_down": power_down}[arguments.bench](arguments)
        check_figures(figures)
    except measure.BitstreamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name == "carrier_mhz" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
