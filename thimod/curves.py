"""Datasheet curves from records"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from thimod import loopgain  # noqa: E402

CORNER_STYLE = {"tt": ("tab:blue", "tt, 1.8 V, 27 °C"), "slow": ("tab:red", "slow, 1.62 V, -40 °C"), "fast": ("tab:green", "fast, 1.98 V, 105 °C")}
TRANSISTOR_ROWS = {"transistor_sndr": -3.0, "transistor_sndr_typical": -1.0}


class CurveError(ValueError):
    """A record that cannot be drawn."""


def read_records(path):
    """Rows of a record CSV, skipping its first line that names the command that made it."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no record at {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# made by"):
        raise CurveError(f"{path} does not begin with the command that made it")
    reader = csv.DictReader(lines[1:])
    rows = list(reader)
    if not rows:
        raise CurveError(f"{path} holds no rows")

    # Refuse rows with too few or too many fields
    for index, row in enumerate(rows, 3):
        if None in row or None in row.values():
            raise CurveError(f"{path}, line {index}: {len(reader.fieldnames)} fields expected")
    return rows


def text(row, name, path):
    if name not in row:
        raise CurveError(f"{path} has no column {name}")
    return row[name]


def number(row, name, path):
    try:
        value = float(row[name])
    except (KeyError, TypeError, ValueError):
        raise CurveError(f"{path}: {name} is missing or not a number in {row}") from None
    if not np.isfinite(value):
        raise CurveError(f"{path}: {name} is not finite in {row}")
    return value


def transistor_points(values):
    """(corner, input dBFS, SNDR) from a signoff values table."""
    values = Path(values)
    if not values.is_file():
        raise CurveError(f"no values table at {values}")
    points = []
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") in TRANSISTOR_ROWS:
                where = text(row, "where", values).split()
                if not where:
                    raise CurveError(f"{values}: {row['row']} names no corner in {row}")
                points.append((where[0], TRANSISTOR_ROWS[row["row"]], number(row, "value", values)))
    if not points:
        raise CurveError(f"{values} holds no transistor SNDR rows")
    return points


def save(figure, output):
    output = Path(output)
    if output.suffix != ".png":
        raise CurveError(f"{output} is not a .png file")
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    plt.close(figure)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")


def sndr_curve(sweep, values, output):
    rows = [row for row in read_records(sweep) if text(row, "clocks", sweep) == "65536" and text(row, "corner", sweep) in CORNER_STYLE]
    points = transistor_points(values)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, (colour, label) in CORNER_STYLE.items():
        chosen = [row for row in rows if row["corner"] == corner and text(row, "noise", sweep) == "noise and jitter"]
        if not chosen:
            raise CurveError(f"{sweep} holds no noisy 65,536-clock sweep at {corner}")
        level = [number(row, "input_dbfs", sweep) for row in chosen]
        sndr = [number(row, "sndr_db", sweep) for row in chosen]
        axis.plot(level, sndr, "-", color=colour, label=f"model, {label}")
        marks = [(x, y) for where, x, y in points if where == corner]
        if marks:
            axis.plot(*zip(*marks), "o", color=colour, markerfacecolor="none", markersize=8, label=f"transistors, {corner} (noiseless)")
    axis.axhline(56.0, color="black", linestyle="--", linewidth=1)
    axis.text(-39, 56.5, "56 dB row", fontsize=8)
    axis.set_xlabel("input level (dBFS, 1.0 V differential peak)")
    axis.set_ylabel("SNDR in 500 kHz (dB)")
    axis.set_title("SNDR against input level, model with noise and jitter, 65,536 clocks", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, output)


def carrier_curve(starts, output):
    rows = read_records(starts)
    corners = list(dict.fromkeys(text(row, "corner", starts) for row in rows))
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for index, corner in enumerate(corners):
        chosen = [row for row in rows if row["corner"] == corner]
        model = [number(row, "model_carrier_mhz", starts) for row in chosen]
        axis.plot([index] * len(model), model, "_", color="tab:blue", markersize=14)
        transistor = [number(row, "transistor_carrier_mhz", starts) for row in chosen if text(row, "transistor_carrier_mhz", starts)]
        axis.plot([index] * len(transistor), transistor, "o", color="tab:orange", markerfacecolor="none")
    axis.plot([], [], "_", color="tab:blue", markersize=14, label="model, seven starting states")
    axis.plot([], [], "o", color="tab:orange", markerfacecolor="none", label="transistors, defined start")
    for limit in (10.0, 16.666):
        axis.axhline(limit, color="black", linestyle="--", linewidth=1)
    axis.set_xticks(range(len(corners)))
    axis.set_xticklabels([corner.replace("_", "\n") for corner in corners], fontsize=7)
    axis.set_ylabel("carrier at zero input (MHz)")
    axis.set_ylim(9, 17.5)
    axis.set_title("Carrier against corner and starting state (limits fs/10 and fs/6)", fontsize=9)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, output)


def loop_gain_curve(run, output):
    run = Path(run)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for stage, colour in ((1, "tab:blue"), (2, "tab:red")):
        try:
            _, voltages = loopgain.read_complex(run / f"nominal_int{stage}_v.txt", 4)
            frequency, currents = loopgain.read_complex(run / f"nominal_int{stage}_i.txt", 2)
            if not all(np.all(np.isfinite(vector)) for vector in [frequency, *voltages, *currents]):
                raise CurveError(f"{run}: integrator {stage}'s AC data hold values that are not finite")
            gain = loopgain.loop_gain(voltages, currents)
            found = loopgain.margins(frequency, gain)
        except loopgain.LoopError as error:
            raise CurveError(str(error)) from None
        label = f"integrator {stage}: UGF {found.ugf_hz / 1e6:.0f} MHz, PM {found.pm_deg:.1f}°"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=colour, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=colour)
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"Integrator loop gain in place, {run.name.replace('_', ' ')}, extracted op-amp", fontsize=9)
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.curves")
    commands = parser.add_subparsers(dest="curve", required=True)
    sndr = commands.add_parser("sndr", help="SNDR against input level from the model records, with transistor points")
    sndr.add_argument("--sweep", default="doc/records/model_sweep.csv")
    sndr.add_argument("--values", required=True, help="values.csv of the signoff run with the transistor SNDR rows")
    sndr.add_argument("--output", default="doc/plots/sndr_against_level.png")
    carrier = commands.add_parser("carrier", help="carrier against corner and starting state")
    carrier.add_argument("--starts", default="doc/records/model_carrier_starts.csv")
    carrier.add_argument("--output", default="doc/plots/carrier_starts.png")
    loop = commands.add_parser("loopgain", help="integrator loop gains from a loop_gain run folder")
    loop.add_argument("--run", required=True, help="run folder of the loop_gain bench, e.g. .../loop_gain/tt_temp_27")
    loop.add_argument("--output", default="doc/plots/loop_gain.png")
    arguments = parser.parse_args(argv)
    try:
        if arguments.curve == "sndr":
            sndr_curve(arguments.sweep, arguments.values, arguments.output)
        elif arguments.curve == "carrier":
            carrier_curve(arguments.starts, arguments.output)
        else:
            loop_gain_curve(arguments.run, arguments.output)
    except (CurveError, OSError) as error:
        plt.close("all")
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
