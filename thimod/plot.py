"""Datasheet plots from bench run folders"""

import argparse
import io
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402
import numpy as np  # noqa: E402

from thimod import measure  # noqa: E402

SOURCES = {
    "extracted": "extracted op-amp, other blocks schematic",
    "schematic": "every block from its schematic",
}
FLAGS = {"corner": "--corner", "vdd": "--vdd", "temp_c": "--temp", "level_dbfs": "--level", "source": "--source"}
LEVEL_AGREEMENT_DB = 1.0
HEADER = re.compile(r"^\*\s*run at\s+([^,]+),\s*([-+0-9.eE]+)\s*V,\s*([-+0-9.eE]+)\s*C\s*(.*)$")
AMPLITUDE_DB = re.compile(r"\bamplitude=\{?\s*pow\(\s*10\s*,\s*([-+0-9.eE]+)\s*/\s*20\s*\)\s*\}?")
AMPLITUDE_VOLTS = re.compile(r"\bamplitude=([-+0-9.eE]+)(?:\s|$)")


@dataclass(frozen=True)
class Conditions:
    corner: str
    vdd: float
    temp_c: float
    level_dbfs: float
    source: str


def spectrum_levels(samples, vdd):
    """Hann-windowed spectrum in dBFS per bin.

    The window's coherent gain is divided out, so a full-scale sine centred on
    a bin reads 0 dBFS. One unit of the bitstream is VDD differential at the
    input, because the DAC takes the rails as its reference.
    """
    vdd = measure.check_supply(vdd)
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise measure.BitstreamError(f"a spectrum needs at least 64 samples in one row, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise measure.BitstreamError("the record holds values that are not finite")
    window = np.hanning(len(samples))
    amplitude = 2.0 * np.abs(np.fft.rfft(samples * window)) / np.sum(window)
    level = 20.0 * np.log10(np.maximum(amplitude * vdd / measure.FULL_SCALE_V, 1e-12))
    frequency = np.arange(len(amplitude)) * measure.CLOCK_HZ / len(samples)
    return frequency, level


def read_conditions(run, corner=None, vdd=None, temp_c=None, level_dbfs=None, source=None, environ=None):
    """Corner, supply, temperature, input level and netlist source of a run.

    Each comes from the run's deck (run.sp) and cells (cells.spice), then from
    signoff's environment, then from the arguments. Where two of them give a
    value they must agree. The corner is named as the first of them gives it,
    because the deck names the process (ss) and signoff the corner (slow).
    """
    environ = os.environ if environ is None else environ
    run = Path(run)
    found = {key: [] for key in FLAGS}

    # Read the run deck
    deck = run / "run.sp"
    if deck.is_file():
        lines = deck.read_text(errors="replace").splitlines()
        header = HEADER.match(lines[0]) if lines else None
        if header:
            extra = header.group(4).strip(" ,")
            found["corner"].append(("run.sp", header.group(1).strip() + (f" ({extra})" if extra else "")))
            found["vdd"].append(("the title line of run.sp", _number(header.group(2), "the title line of run.sp")))
            found["temp_c"].append(("the title line of run.sp", _number(header.group(3), "the title line of run.sp")))
        params = [line for line in lines if line.lower().startswith(".param")]
        supplies = [match.group(1) for line in params for match in re.finditer(r"\bvdd=([-+0-9.eE]+)(?:\s|$)", line)]
        if supplies:
            found["vdd"].append(("the last .param vdd of run.sp", _number(supplies[-1], "the last .param vdd of run.sp")))
        temperatures = [line.split()[1] for line in lines if line.lower().startswith(".temp") and len(line.split()) > 1]
        if temperatures:
            found["temp_c"].append(("the last .temp of run.sp", _number(temperatures[-1], "the last .temp of run.sp")))
        levels = [_input_level(line) for line in params if "amplitude=" in line]
        if levels and levels[-1] is not None:
            found["level_dbfs"].append(("the last amplitude of run.sp", levels[-1]))

    # Read the op-amp's netlist source
    cells = run / "cells.spice"
    if cells.is_file():
        names = [line.strip() for line in cells.read_text(errors="replace").splitlines() if line.startswith("* thimod_opamp")]
        if any("extracted" in name for name in names):
            found["source"].append(("cells.spice", "extracted"))
        elif names:
            found["source"].append(("cells.spice", "schematic"))

    # Read signoff's environment
    for key, name, kind in (("corner", "SIGNOFF_CORNER", str), ("vdd", "SIGNOFF_VDD", float), ("temp_c", "SIGNOFF_TEMP", float)):
        text = environ.get(name)
        if text:
            found[key].append((name, text if kind is str else _number(text, name)))

    # Add the arguments
    given = {"corner": corner, "vdd": vdd, "temp_c": temp_c, "level_dbfs": level_dbfs, "source": source}
    for key, value in given.items():
        if value is not None:
            found[key].append((FLAGS[key], value))

    # Choose and cross-check
    missing = [FLAGS[key] for key in FLAGS if not found[key]]
    if missing:
        raise measure.BitstreamError(f"{run} does not give every condition of the plot; give {', '.join(missing)}")
    chosen = {}
    for key in FLAGS:
        origin, value = found[key][0]
        if key != "corner":
            for other_origin, other in found[key][1:]:
                if other != value if isinstance(value, str) else not math.isclose(other, value, rel_tol=1e-6, abs_tol=1e-9):
                    raise measure.BitstreamError(f"{origin} gives {key} {value} but {other_origin} gives {other}")
        if isinstance(value, float) and not math.isfinite(value):
            raise measure.BitstreamError(f"{origin} gives {key} {value}, not a finite number")
        chosen[key] = value
    chosen["vdd"] = measure.check_supply(chosen["vdd"], f"the supply that {found['vdd'][0][0]} gives")
    if chosen["source"] not in SOURCES:
        raise measure.BitstreamError(f"the source is {chosen['source']!r}, not one of {', '.join(SOURCES)}")
    return Conditions(**chosen)


def _number(text, origin):
    try:
        return float(text)
    except ValueError:
        raise measure.BitstreamError(f"{origin} gives {text!r}, not a number") from None


def _input_level(line):
    """Input level in dBFS from a deck's amplitude parameter, or None where it is an expression."""
    match = AMPLITUDE_DB.search(line)
    if match:
        return float(match.group(1))
    match = AMPLITUDE_VOLTS.search(line)
    if match:
        volts = _number(match.group(1), "the amplitude of run.sp")
        if volts <= 0.0:
            raise measure.BitstreamError(f"the deck's amplitude is {volts} V, so the run holds no sine")
        return 20.0 * math.log10(volts / measure.FULL_SCALE_V)
    return None


def spectrum(run, output, settle=128, record=4096, signal_bin=5, **given):
    """Plot the output spectrum of a sine record and return its SNDR, tone level and title."""
    run = Path(run)
    if not run.is_dir():
        raise measure.BitstreamError(f"no run folder at {run}")
    if settle < 0 or record < 64:
        raise measure.BitstreamError(f"--settle {settle} and --record {record} do not make a record")
    if Path(output).suffix.lower() != ".png":
        raise measure.BitstreamError(f"the plot is written as PNG, so {output} must end in .png")
    conditions = read_conditions(run, **given)
    print(f"reading {record} clocks after {settle} settling clocks from {run / 'dout.txt'}")

    # Measure and check before drawing
    bits = measure.read_levels(run / "dout.txt", conditions.vdd, count=settle + record)[settle:]
    found = measure.sndr(bits)
    if found.signal_bin != signal_bin:
        raise measure.BitstreamError(f"the largest in-band tone is at bin {found.signal_bin}, not at the input's bin {signal_bin}")
    tone_dbfs = 20.0 * math.log10(found.signal_amplitude * conditions.vdd / measure.FULL_SCALE_V)
    if abs(tone_dbfs - conditions.level_dbfs) > LEVEL_AGREEMENT_DB:
        raise measure.BitstreamError(
            f"the tone reads {tone_dbfs:.2f} dBFS but the input is {conditions.level_dbfs:.2f} dBFS, "
            f"more than {LEVEL_AGREEMENT_DB} dB apart, so the supply or the input level is wrong")
    frequency, level = spectrum_levels(bits, conditions.vdd)

    # Draw the spectrum
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    axes.axvspan(frequency[1] / 1e6, measure.BAND_HZ / 1e6, color="tab:green", alpha=0.08, linewidth=0)
    axes.semilogx(frequency[1:] / 1e6, level[1:], linewidth=0.7, color="tab:blue")
    axes.axvline(measure.BAND_HZ / 1e6, color="tab:green", linestyle="--", linewidth=0.9)
    axes.text(measure.BAND_HZ / 1e6 * 1.08, -12, "band edge\n500 kHz", color="tab:green", fontsize=8, va="top")
    axes.text(0.985, 0.03, f"SNDR {found.sndr_db:.1f} dB in 500 kHz\ntone {tone_dbfs:.2f} dBFS at bin {found.signal_bin}",
              transform=axes.transAxes, ha="right", va="bottom", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    axes.set_xlim(frequency[1] / 1e6, measure.CLOCK_HZ / 2e6)
    axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_ylim(-140, 10)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS per bin)")
    bin_khz = measure.CLOCK_HZ / record / 1e3
    title = (f"Thimod output spectrum, {conditions.corner}, {conditions.vdd:.2f} V, {conditions.temp_c:g} °C, "
             f"{conditions.level_dbfs:.1f} dBFS input\n"
             f"{SOURCES[conditions.source]}, devices noiseless in transient\n"
             f"{record} clocks at {measure.CLOCK_HZ / 1e6:g} MHz, Hann window with its gain removed, {bin_khz:.1f} kHz bins")
    axes.set_title(title, fontsize=8.5)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()

    # Write the PNG
    image = io.BytesIO()
    figure.savefig(image, format="png", metadata={"Description": f"made by python3 -m thimod.plot spectrum from {run}"})
    plt.close(figure)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_bytes(image.getvalue())
    print(f"wrote {output} ({len(image.getvalue()) / 1024:.0f} kB): SNDR {found.sndr_db:.2f} dB, tone {tone_dbfs:.2f} dBFS")
    return {"sndr_db": found.sndr_db, "tone_dbfs": tone_dbfs, "title": title}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.plot")
    commands = parser.add_subparsers(dest="plot", required=True)
    command = commands.add_parser("spectrum", help="output spectrum of a sine run")
    command.add_argument("--run", required=True, help="run folder holding dout.txt, run.sp and cells.spice")
    command.add_argument("--output", required=True, help="PNG to write")
    command.add_argument("--vdd", type=float, help="supply in V, where the run folder does not give it")
    command.add_argument("--corner", help="corner name, where the run folder does not give it")
    command.add_argument("--temp", type=float, dest="temp_c", help="temperature in °C, where the run folder does not give it")
    command.add_argument("--level", type=float, dest="level_dbfs", help="input level in dBFS, where the deck does not give it")
    command.add_argument("--source", choices=sorted(SOURCES), help="op-amp netlist, where cells.spice does not give it")
    command.add_argument("--settle", type=int, default=128)
    command.add_argument("--record", type=int, default=4096)
    command.add_argument("--bin", type=int, default=5, dest="signal_bin")
    arguments = vars(parser.parse_args(argv))
    arguments.pop("plot")
    try:
        spectrum(**arguments)
    except (measure.BitstreamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
