"""Loop model records"""

import argparse
import csv
import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from thimod import measure, model
from thimod.records import STARTS

CORNERS = (
    ("tt", "signoff/thimod.toml", 27),
    ("slow", "signoff/thimod.toml", -40),
    ("fast", "signoff/thimod.toml", 105),
    ("ss_cold_low_rc", "records/crossed.toml", -40),
    ("ff_hot_low_supply_high_rc", "records/crossed.toml", 105),
    ("tt_low_rc", "records/crossed.toml", 27),
    ("tt_high_rc", "records/crossed.toml", 27),
)
LOCKED = ("tt", "slow", "fast")
SWEEP_DBFS = (-40.0, -30.0, -20.0, -15.0, -10.0, -8.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0)
CLOCKS_MHZ = (50.0, 75.0, 100.0, 125.0, 150.0)
OVERLOAD_V = 1.5
OVERLOAD_CLOCKS = 200
OVERLOAD_RUN = 600
SINE_SETTLE = 128
SINE_RECORD = 4096
SINE_BIN = 5
LIMIT_MHZ = (10.0, 16.666)


class RecordError(RuntimeError):
    """A run that gave no figures, or a record that cannot be made."""


def run_model(corner, config, temperature, out):
    """The model bench once at a corner, at that corner's temperature, without mismatch samples."""
    folder = out / corner
    print(f"model at {corner}, {temperature} C: running", flush=True)
    done = subprocess.run(["signoff", "sim", config, "model", "--corner", corner, "--at", f"temp={temperature}", "--samples", "0",
                           "-j", "1", "--out", str(folder)], capture_output=True, text=True)
    found = sorted(folder.glob("spec/model/*/blocks.json"))
    if len(found) != 1:
        raise RecordError(f"the model at {corner} left {len(found)} block files; its output ends: {(done.stdout + done.stderr).strip()[-400:]}")
    print(f"model at {corner}: done", flush=True)
    return found[0]


def load(path):
    try:
        saved = json.loads(Path(path).read_text())
        return model.Blocks.from_dict(saved["blocks"]), model.Start(**saved["start"]), float(saved["transistor_carrier_hz"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"cannot read block figures from {path}: {error}") from None


def at_clock(blocks, clock_hz):
    """The same blocks at another clock frequency: rates per clock and delays in clocks scale with the period."""
    ratio = blocks.clock_hz / clock_hz
    scale = lambda shape: (shape[0] * ratio**2, shape[1] * ratio, shape[2] * ratio, shape[3]) if shape else ()
    delays = {name: getattr(blocks, name) / ratio for name in ("sample_delay", "outer_rise", "outer_fall", "inner_rise", "inner_fall")}
    regeneration = tuple(value / ratio for value in blocks.regeneration)
    return replace(blocks, clock_hz=clock_hz, c_input=blocks.c_input * ratio, c_outer=blocks.c_outer * ratio,
                   c_second=blocks.c_second * ratio, c_inner=blocks.c_inner * ratio, shape1=scale(blocks.shape1),
                   shape2=scale(blocks.shape2), regeneration=regeneration, **delays)


def recovery_clocks(y1, y2, release, tail=200, margin=1.1):
    """Clocks after release until y1 and y2 stay within margin times their swing over the last tail clocks."""
    y1, y2 = np.abs(np.asarray(y1)), np.abs(np.asarray(y2))
    if len(y1) != len(y2) or len(y1) < release + tail + 1:
        raise RecordError(f"a trace of {len(y1)} clocks is too short for a release at {release} and {tail} settled clocks")
    outside = (y1 > margin * y1[-tail:].max()) | (y2 > margin * y2[-tail:].max())
    late = np.flatnonzero(outside[release:])
    return 0 if len(late) == 0 else int(late[-1]) + 1


def transistor_sine(values):
    """Transistor SNDR at -3 dBFS by corner from a signoff values table."""
    found = {}
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row.get("row") == "transistor_sndr" and row.get("where") in LOCKED:
                found[row["where"]] = float(row["value"])
    if set(found) != set(LOCKED):
        raise RecordError(f"{values} holds transistor_sndr at {sorted(found)}, not at every one of {LOCKED}")
    return found


def transistor_overload(run):
    table = np.loadtxt(run, ndmin=2)
    if table.shape != (OVERLOAD_RUN + 1, 6) or not np.all(np.isfinite(table)):
        raise RecordError(f"{run} has shape {table.shape}, not {OVERLOAD_RUN + 1} clocks of dout, y1 and y2")
    vdd = table[0, 1]
    return table[:, 3] / vdd, table[:, 5] / vdd


def commit(folder=None):
    """The commit a record runs on. A tree with uncommitted changes to tracked files is refused,
    so that the commit a record names holds everything that made it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True, cwd=folder).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True,
                               cwd=folder).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"cannot read the commit: {error}") from None
    if dirty.strip():
        changed = ", ".join(line[3:] for line in dirty.splitlines()[:5])
        raise RecordError(f"the tree holds uncommitted changes ({changed}); commit them first, so that the record names the commit that made it")
    return head


def write(path, fields, rows, made_by):
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by {made_by}\n")
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)
    print(f"wrote {path}: {len(rows)} lines", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.model_records")
    parser.add_argument("--work", default="build/model_records", help="folder of the model runs")
    parser.add_argument("--output", default="doc/records", help="folder of the record files")
    parser.add_argument("--transistor", required=True, help="values.csv of a signoff run that holds transistor_sndr at tt, slow and fast")
    parser.add_argument("--overload-run", required=True, help="overload.txt of the overload bench at tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="read block files already in the work folder")
    parser.add_argument("--made-by", default="make model-records")
    arguments = parser.parse_args(argv)
    work, output = Path(arguments.work), Path(arguments.output)
    try:
        revision = commit()
        sine = transistor_sine(arguments.transistor)
        overload_y1, overload_y2 = transistor_overload(arguments.overload_run)

        # Characterise every corner
        work.mkdir(parents=True, exist_ok=True)
        if arguments.reuse:
            paths = {corner: next(iter(sorted((work / corner).glob("spec/model/*/blocks.json"))), None) for corner, _, _ in CORNERS}
            if not all(paths.values()):
                raise RecordError(f"no block file for {[c for c, p in paths.items() if p is None]} in {work}")
        else:
            print(f"running the model bench at {len(CORNERS)} corners, {arguments.jobs} at a time (about 6 CPU minutes each)", flush=True)
            with ThreadPoolExecutor(arguments.jobs) as pool:
                found = pool.map(lambda entry: (entry[0], run_model(entry[0], entry[1], entry[2], work)), CORNERS)
                paths = dict(found)
        loaded = {corner: load(path) for corner, path in paths.items()}

        # Pattern table of every corner, from its model run
        pattern_rows = []
        for corner, path in paths.items():
            table = Path(path).parent / "patterns.csv"
            if not table.is_file():
                raise RecordError(f"the model run of {corner} wrote no patterns.csv")
            lines = table.read_text().splitlines()
            if len(lines) < 2 or not lines[0].startswith("runs,"):
                raise RecordError(f"{table} is not a pattern table")
            pattern_header = lines[0].split(",")
            pattern_rows += [[corner] + line.split(",") for line in lines[1:]]

        # SNDR against amplitude, and 4096 against 65,536 clocks
        sweep_rows, length_rows = [], []
        for corner, (blocks, _, _) in loaded.items():
            print(f"{corner}: amplitude sweep", flush=True)
            for record in (4096, 65536):
                for result in model.sweep(blocks, SWEEP_DBFS, record=record):
                    sweep_rows.append([corner, record, result["dbfs"], "noise and jitter" if result["noisy"] else "noiseless",
                                       f"{result['sndr_db']:.3f}", f"{result['y1_peak'] * blocks.vdd:.3f}", f"{result['y2_peak'] * blocks.vdd:.3f}"])
            for noisy in ("noiseless", "noise and jitter"):
                chosen = {record: {float(row[2]): float(row[4]) for row in sweep_rows if row[0] == corner and row[1] == record and row[3] == noisy}
                          for record in (4096, 65536)}
                peaks = {record: max(values.values()) for record, values in chosen.items()}
                at_three = {record: values[-3.0] for record, values in chosen.items()}
                length_rows.append([corner, noisy, f"{at_three[4096]:.2f}", f"{at_three[65536]:.2f}", f"{peaks[4096]:.2f}", f"{peaks[65536]:.2f}",
                                    "pass" if abs(peaks[4096] - peaks[65536]) <= 1.0 else "miss"])

        # Model against the transistor sine bench
        sine_rows = []
        for corner in LOCKED:
            blocks = loaded[corner][0]
            run = model.simulate(blocks, SINE_SETTLE + SINE_RECORD, [model.amplitude_dac(-3.0, blocks)], SINE_BIN / SINE_RECORD)
            found = measure.sndr(run.bits[0, SINE_SETTLE:].astype(float), signal_bin=SINE_BIN).sndr_db
            sine_rows.append([corner, f"{found:.2f}", f"{sine[corner]:.2f}", f"{found - sine[corner]:+.2f}"])

        # Carrier against starting state at every corner
        carrier_rows = []
        for corner, (blocks, start, transistor) in loaded.items():
            carrier_rows.append([corner, "transistor state at clock 100", f"{start.y1 * blocks.vdd:.3f}", f"{start.y2 * blocks.vdd:.3f}",
                                 start.dout, start.decision, f"{model.carrier_hz(blocks, start) / 1e6:.3f}", f"{transistor / 1e6:.3f}"])
            for name, (y1, y2, dout, decision) in STARTS.items():
                begin = model.Start(y1 / blocks.vdd, y2 / blocks.vdd, 1 if dout else -1, 1 if decision else -1)
                bits = model.simulate(blocks, 401, starts=[begin]).bits[0, 100:400]
                carrier_rows.append([corner, name, y1, y2, begin.dout, begin.decision, f"{measure.carrier_hz(bits) / 1e6:.3f}", ""])
        for row in carrier_rows:
            row.append("pass" if LIMIT_MHZ[0] <= float(row[6]) <= LIMIT_MHZ[1] else "miss")

        # Overload recovery on the model and on transistors
        overload_rows = []
        for corner in LOCKED:
            blocks = loaded[corner][0]
            run = model.simulate(blocks, OVERLOAD_RUN + 1, [OVERLOAD_V / blocks.vdd], 0.0, phase=math.pi / 2, release=OVERLOAD_CLOCKS, trace=True)
            y1, y2 = run.traced[0, 0], run.traced[1, 0]
            overload_rows.append([f"model, {corner}", f"{np.abs(y1[:OVERLOAD_CLOCKS]).max() * blocks.vdd:.3f}",
                                  f"{np.abs(y2[:OVERLOAD_CLOCKS]).max() * blocks.vdd:.3f}", recovery_clocks(y1, y2, OVERLOAD_CLOCKS)])
        vdd = loaded["tt"][0].vdd
        overload_rows.append(["transistors, tt (overload bench)", f"{np.abs(overload_y1[:OVERLOAD_CLOCKS]).max() * vdd:.3f}",
                              f"{np.abs(overload_y2[:OVERLOAD_CLOCKS]).max() * vdd:.3f}", recovery_clocks(overload_y1, overload_y2, OVERLOAD_CLOCKS)])

        # Clock frequency at the locked corners
        clock_rows = []
        for corner in LOCKED:
            for clock in CLOCKS_MHZ:
                print(f"{corner}: clock {clock:.0f} MHz", flush=True)
                blocks = at_clock(loaded[corner][0], clock * 1e6)
                results = model.sweep(blocks, (-6.0, -4.0, -3.0, -2.0, -1.0, 0.0))
                best = model.peak([r for r in results if r["noisy"]])
                carrier = model.carrier_hz(blocks, model.Start(), clocks=1000)
                clock_rows.append([corner, clock, f"{best['sndr_db']:.2f}", best["dbfs"], f"{carrier / 1e6:.3f}", f"{carrier / (clock * 1e6):.4f}"])
    except (RecordError, model.ModelError, measure.BitstreamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output.mkdir(parents=True, exist_ok=True)
    made_by = f"{arguments.made_by} on commit {revision}"
    write(output / "model_patterns.csv", ["corner"] + pattern_header, pattern_rows, made_by)
    write(output / "model_sweep.csv", ("corner", "clocks", "input_dbfs", "noise", "sndr_db", "y1_peak_v", "y2_peak_v"), sweep_rows, made_by)
    write(output / "model_record_length.csv", ("corner", "noise", "sndr_4096_at_-3dbfs_db", "sndr_65536_at_-3dbfs_db", "peak_4096_db",
                                                 "peak_65536_db", "peaks_within_1_db"), length_rows, made_by)
    write(output / "model_against_sine.csv", ("corner", "model_noiseless_4096_db", "transistor_sine_db", "model_minus_transistor_db"), sine_rows,
          f"{made_by}, transistor figures from {arguments.transistor}")
    write(output / "model_carrier_starts.csv", ("corner", "start", "y1_start_v", "y2_start_v", "dout_start", "decision_start",
                                                "model_carrier_mhz", "transistor_carrier_mhz", "limit_10_to_16.666"), carrier_rows, made_by)
    write(output / "model_overload.csv", ("source", "y1_peak_during_overload_v", "y2_peak_during_overload_v", "recovery_clocks"), overload_rows,
          f"{made_by}, transistor run {arguments.overload_run}")
    write(output / "model_clock_sweep.csv", ("corner", "clock_mhz", "peak_sndr_db", "peak_at_dbfs", "carrier_mhz", "carrier_over_clock"),
          clock_rows, made_by)
    return 0


if __name__ == "__main__":
    sys.exit(main())
