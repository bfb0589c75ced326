"""Carrier records on transistors"""

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

LIMIT_MHZ = (10.0, 16.666)
AIM_MHZ = (10.5, 16.0)
CONFIG = "records/carrier_starts.toml"
BENCH = "idle_long"
CLOCKS = 2000
WINDOW = 400
SWEEP = "doc/records/model_start_sweep.csv"

# CPU of one run, and four CPU hours of runs at 8 minutes each
# A 2000-clock run at fast, 105 C took 6.2 CPU minutes; the slow corners take longer.
RUN_CPU_MINUTES = (5, 15)
MAX_RUNS = 30

# Each process corner at the temperature that the locked corners leave out
FIXED_TEMPERATURES = {"slow": 105, "fast": -40}

# Starting states: y1 and y2 in V differential, dout and held decision 1 high, 0 low
STARTS = {
    "defined": (0.0, 0.0, 1, 1),
    "y1_low": (-0.1, 0.0, 1, 1),
    "y1_high": (0.2, 0.0, 1, 1),
    "y2_low_dout_low": (0.0, -0.2, 0, 0),
    "y2_high_decision_low": (0.1, 0.3, 1, 0),
    "mid_swing": (-0.2, 0.15, 0, 1),
}

SOURCE = "transistors, extracted op-amp, other blocks schematic"

TOLERANCES = {"default": "signoff/thimod.toml", "reltol=1e-4": "records/reltol.toml"}
TOLERANCE_CORNERS = ("tt", "slow", "fast")
AGREEMENT_PCT = 10.0
TOLERANCE_FIELDS = ("corner", "temp_c", "tolerance", "transistor_carrier_mhz", "model_carrier_mhz", "carrier_error_pct",
                    "within_10_pct", "source")


class RecordError(RuntimeError):
    """A run that gave no carrier, or an input that cannot be read."""


def say(line):
    """Print from a worker thread: one write, so that lines of parallel runs do not run together."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def verdict(value, bounds):
    return "pass" if value is not None and bounds[0] <= value <= bounds[1] else "miss"


def distance(carrier_mhz, bounds=AIM_MHZ):
    """How far a carrier lies outside bounds, in MHz; a loop with no carrier counts as 0 MHz."""
    value = 0.0 if carrier_mhz is None else carrier_mhz
    return max(bounds[0] - value, value - bounds[1], 0.0)


def windows(clocks=CLOCKS, width=WINDOW):
    """Back-to-back windows of width clocks that fill a run of clocks."""
    if width < 3 or clocks < width or clocks % width:
        raise RecordError(f"windows of {width} clocks do not fill a run of {clocks} clocks")
    return [(first, first + width) for first in range(0, clocks, width)]


def window_carriers(bits, spans):
    """Carrier in MHz (None below three rising edges) and run-length counts of each window."""
    from thimod import measure
    from thimod.clocked import run_lengths

    if len(bits) < spans[-1][1]:
        raise RecordError(f"a bitstream of {len(bits)} clocks is shorter than the windows up to clock {spans[-1][1]}")
    found = []
    for first, last in spans:
        chosen = bits[first:last]
        lengths = Counter(run_lengths(chosen))
        counts = " ".join(f"{length}:{lengths[length]}" for length in sorted(lengths))
        try:
            carrier = measure.carrier_hz(chosen) / 1e6
        except measure.BitstreamError:
            carrier = None
        found.append((carrier, counts))
    return found


@dataclass(frozen=True)
class Run:
    corner: str
    temp: float
    start: str
    role: str
    state: tuple
    model_mhz: float = None

    @property
    def name(self):
        return f"{self.corner}_{self.start.replace(' ', '_')}"


def sweep_commit(lines, path):
    """The clean commit named by a record's header."""
    for line in lines:
        if line.startswith("#") and "made by" in line:
            if "uncommitted" in line:
                raise RecordError(f"{path} was made on a tree with uncommitted changes; rerun make start-sweep on a committed tree")
            found = re.search(r"on commit ([0-9a-f]{40})\b", line)
            if found:
                return found.group(1)
    raise RecordError(f"{path} names no commit in its header")


def read_sweep(path):
    """Commit and rows of the model's start sweep, every field checked."""
    from thimod.model_records import CORNERS

    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no start sweep at {path}; run make start-sweep first")
    lines = path.read_text().splitlines()
    revision = sweep_commit(lines, path)
    known = {corner: temperature for corner, _, temperature in CORNERS}
    rows = []
    for number, row in enumerate(csv.DictReader(line for line in lines if line and not line.startswith("#")), 1):
        try:
            if row["corner"] not in known:
                raise ValueError(f"unknown corner {row['corner']!r}")
            state = (float(row["y1_start_v"]), float(row["y2_start_v"]), int(row["dout_start"]), int(row["decision_start"]))
            if not all(math.isfinite(value) for value in state[:2]):
                raise ValueError(f"start state {state[:2]} is not finite")
            if state[2] not in (0, 1) or state[3] not in (0, 1):
                raise ValueError(f"dout and decision must be 0 or 1, got {state[2:]}")
            carrier = float(row["carrier_mhz"]) if row["carrier_mhz"] else None
            if carrier is not None and not (math.isfinite(carrier) and carrier > 0):
                raise ValueError(f"carrier {row['carrier_mhz']!r} is not a positive frequency")
            if row["aim_10.5_to_16.0"] not in ("pass", "miss"):
                raise ValueError(f"aim verdict {row['aim_10.5_to_16.0']!r}")
            rows.append({**row, "start": int(row["start"]), "state": state, "carrier": carrier})
        except (KeyError, TypeError, ValueError) as error:
            raise RecordError(f"{path}, row {number}: {error}") from None
    if not rows:
        raise RecordError(f"{path} holds no starts")
    return revision, rows


def plan(rows, max_runs=MAX_RUNS, fixed=False):
    """Runs in order: each corner's lowest and highest start, the misses farthest from the aim first, then the fixed starts.

    Returns the runs, the misses left out by max_runs and why the fixed starts were left out, if they were.
    """
    from thimod.model_records import CORNERS

    temperatures = {corner: temperature for corner, _, temperature in CORNERS}
    corners = [corner for corner, _, _ in CORNERS if any(row["corner"] == corner for row in rows)]

    # Lowest and highest start of every corner, as the sweep's summary takes them
    extremes, taken = [], set()
    for corner in corners:
        found = [row for row in rows if row["corner"] == corner]
        lowest = min(found, key=lambda row: row["carrier"] or 0.0)
        highest = max(found, key=lambda row: row["carrier"] or 0.0)
        for role, row in (("lowest", lowest), ("highest", highest)):
            key = (corner, row["start"])
            if key in taken:
                continue
            taken.add(key)
            extremes.append(Run(corner, temperatures[corner], f"sweep {row['start']}",
                                role + (", miss" if row["aim_10.5_to_16.0"] == "miss" else ""), row["state"], row["carrier"]))
    if len(extremes) > max_runs:
        raise RecordError(f"{len(extremes)} lowest and highest starts do not fit {max_runs} runs")

    # Misses by distance from the aim
    misses = sorted((row for row in rows if row["aim_10.5_to_16.0"] == "miss" and (row["corner"], row["start"]) not in taken),
                    key=lambda row: (-distance(row["carrier"]), corners.index(row["corner"]), row["start"]))
    room = max_runs - len(extremes)
    chosen = [Run(row["corner"], temperatures[row["corner"]], f"sweep {row['start']}", "miss", row["state"], row["carrier"])
              for row in misses[:room]]
    left = misses[room:]
    room -= len(chosen)

    # Fixed starts only as a whole set
    fixed_runs = [Run(corner, temperature, name, "fixed", state) for name, state in STARTS.items()
                  for corner, temperature in FIXED_TEMPERATURES.items()]
    skipped = ""
    if not fixed:
        fixed_runs, skipped = [], "not asked for"
    elif len(fixed_runs) > room:
        fixed_runs, skipped = [], f"their {len(STARTS) * len(FIXED_TEMPERATURES)} runs do not fit the {room} runs left of {max_runs}"
    return extremes + chosen + fixed_runs, left, skipped


def run_folder(folder, corner, temp):
    pattern = re.compile(rf"^{re.escape(corner)}_.*temp_{float(temp)}(_|$)")
    found = [path for path in (folder / "spec" / BENCH).glob("*") if pattern.match(path.name)]
    if len(found) != 1:
        raise RecordError(f"expected one run at {corner}, {temp} C under {folder}, found {len(found)}")
    return found[0]


def check_deck(folder, run):
    """Supply, temperature, start and op-amp netlist of the deck that ran, so a setting that did not arrive fails."""
    deck = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    supply = re.search(r"^\.param vdd=(\S+)", deck, re.MULTILINE)
    temperature = re.search(r"^\.temp (\S+)", deck, re.MULTILINE)
    if not supply or not temperature or float(temperature.group(1)) != float(run.temp):
        raise RecordError(f"{folder}/run.sp does not run at {run.temp} C")
    names = ("y1_start", "y2_start", "dout_start", "decision_start")
    for name, value in zip(names, run.state):
        given = re.findall(rf"\b{name}=(\S+)", deck)
        if not given or float(given[-1]) != float(value):
            raise RecordError(f"{folder}/run.sp sets {name} to {given[-1:] or 'nothing'}, not {value}")
    cells = (folder / "cells.spice").read_text() if (folder / "cells.spice").is_file() else ""
    if "Xmerged" not in cells:
        raise RecordError(f"{folder}/cells.spice does not hold the extracted op-amp with merged fingers")
    return float(supply.group(1))


def command_of(run, out):
    y1, y2, dout, decision = run.state
    return ["signoff", "sim", CONFIG, BENCH, "--corner", run.corner, "-j", "1", "--samples", "0", "--out", str(out / run.name),
            "--at", f"temp={run.temp:g}", "--at", f"y1_start={y1:g}", "--at", f"y2_start={y2:g}",
            "--at", f"dout_start={dout}", "--at", f"decision_start={decision}"]


def run_start(run, out, revision, spans):
    """One start at its corner over the whole run, or the same run left by an earlier call on this commit."""
    from thimod import measure

    command = command_of(run, out)
    stamp = out / run.name / "record_run.txt"
    expected = f"{revision}\n{' '.join(command)}\n"
    if stamp.is_file() and stamp.read_text() == expected:
        say(f"{run.name}: reusing the run of this commit")
    else:
        stamp.unlink(missing_ok=True)
        say(f"{run.name}: {' '.join(command)}")
        done = subprocess.run(command, check=False, capture_output=True, text=True)
        if done.returncode != 0:
            say(f"{run.name}: signoff sim exited {done.returncode}")
    folder = run_folder(out / run.name, run.corner, run.temp)
    vdd = check_deck(folder, run)
    try:
        bits = measure.read_levels(folder / "dout.txt", vdd, count=spans[-1][1])
    except measure.BitstreamError as error:
        raise RecordError(f"{run.name}: {error}") from None
    found = window_carriers(bits, spans)
    check_post(folder, found[-1][0], spans[-1])
    stamp.write_text(expected)
    return found


def check_post(folder, carrier, span):
    """The bench's own post script reads the last window too, and must agree with the record."""
    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"{folder} has no post.log, so the bench's own carrier cannot be compared")
    printed = re.findall(r"^carrier_mhz = ([-+0-9.eE]+)$", log.read_text(), flags=re.MULTILINE)
    if carrier is None and not printed:
        return
    if len(printed) != 1 or carrier is None or abs(float(printed[0]) - carrier) > 1e-3:
        raise RecordError(f"{folder}: the post script read {printed or 'no carrier'} over clocks {span[0]} to {span[1]}, "
                          f"the record {carrier}")


def window_name(span):
    return f"{span[0]}_{span[1]}"


def record_fields(spans):
    return (("corner", "temp_c", "start", "role", "y1_start_v", "y2_start_v", "dout_start", "decision_start", "model_carrier_mhz")
            + tuple(f"carrier_{window_name(span)}_mhz" for span in spans) + ("windows_outside_aim", "windows_outside_limit")
            + tuple(f"run_lengths_{window_name(span)}" for span in spans) + ("source",))


def record_row(run, found, spans):
    y1, y2, dout, decision = run.state
    row = {"corner": run.corner, "temp_c": f"{run.temp:g}", "start": run.start, "role": run.role, "y1_start_v": y1, "y2_start_v": y2,
           "dout_start": dout, "decision_start": decision,
           "model_carrier_mhz": "" if run.model_mhz is None else f"{run.model_mhz:.4f}", "source": SOURCE}
    for span, (carrier, counts) in zip(spans, found):
        row[f"carrier_{window_name(span)}_mhz"] = "" if carrier is None else f"{carrier:.4f}"
        row[f"run_lengths_{window_name(span)}"] = counts
    row["windows_outside_aim"] = sum(verdict(carrier, AIM_MHZ) == "miss" for carrier, _ in found)
    row["windows_outside_limit"] = sum(verdict(carrier, LIMIT_MHZ) == "miss" for carrier, _ in found)
    return row


def carrier_starts(arguments):
    from thimod.model_records import RecordError as CommitError, commit

    spans = windows(arguments.clocks, arguments.window)
    if arguments.clocks != CLOCKS:
        raise RecordError(f"the {BENCH} deck runs {CLOCKS} clocks, not {arguments.clocks}")
    if arguments.max_runs < 1:
        raise RecordError(f"--max-runs must be at least 1, got {arguments.max_runs}")
    try:
        revision = commit()
    except CommitError as error:
        raise RecordError(str(error)) from None
    sweep_revision, rows = read_sweep(arguments.sweep)
    runs, left, skipped = plan(rows, arguments.max_runs, arguments.fixed_starts)
    misses = sum(row["aim_10.5_to_16.0"] == "miss" for row in rows)
    low, high = (len(runs) * minutes for minutes in RUN_CPU_MINUTES)
    print(f"carrier starts: {len(runs)} runs of {arguments.clocks} clocks on transistors ({misses} misses in the sweep, {len(left)} not run), "
          f"about {low} to {high} CPU minutes, {arguments.jobs} at a time, so {low // arguments.jobs} to {high // arguments.jobs} minutes", flush=True)
    print(f"carrier over clocks {', '.join(f'{a}-{b}' for a, b in spans)}", flush=True)

    # Run every start at its corner, keeping each run's windows or its failure
    out = Path(arguments.out)
    results, failures = {}, []
    began = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(run_start, run, out, revision, spans): run for run in runs}
        for number, future in enumerate(as_completed(futures), 1):
            run = futures[future]
            try:
                results[run] = future.result()
                text = ", ".join("none" if carrier is None else f"{carrier:.2f}" for carrier, _ in results[run])
                print(f"[{number}/{len(runs)}] {run.corner} {run.temp:g} C {run.start} ({run.role}): {text} MHz, "
                      f"{(time.monotonic() - began) / 60:.0f} min elapsed", flush=True)
            except (RecordError, OSError) as error:
                failures.append(f"{run.name}: {error}")
                print(f"[{number}/{len(runs)}] {run.name} failed: {error}", flush=True)
    if failures:
        raise RecordError("; ".join(failures) + "; no record written (finished runs are reused on a rerun of the same commit)")

    # Write the record, misses included
    header = [f"made by: {arguments.made_by} on commit {revision}",
              f"{SOURCE}, deck {BENCH} ({CLOCKS} clocks, noiseless), carrier over clocks "
              + ", ".join(f"{a}-{b}" for a, b in spans) + "; y in V differential",
              f"starts from {arguments.sweep} (commit {sweep_revision}): every corner's lowest and highest start and the starts outside "
              f"10.5 to 16.0 MHz, each at the corner and temperature of the sweep; model_carrier_mhz is the sweep's, over its last 1000 clocks",
              f"runs limited to {arguments.max_runs} (about 4 CPU hours at 8 CPU minutes a run); misses not run: "
              + ("none" if not left else ", ".join(f"{row['corner']} start {row['start']} ({row['carrier_mhz'] or 'no carrier'})" for row in left)),
              "fixed starts at slow, 105 C and fast, -40 C: " + ("run" if not skipped else f"not run, {skipped}")]
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    with record.open("w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=record_fields(spans), lineterminator="\n")
        writer.writeheader()
        writer.writerows(record_row(run, results[run], spans) for run in runs)
    outside = sum(any(verdict(carrier, AIM_MHZ) == "miss" for carrier, _ in results[run]) for run in runs)
    print(f"wrote {len(runs)} runs to {record}, {outside} with a window outside 10.5 to 16.0 MHz")
    return 0


def model_figures(folder, tolerance):
    """Transistor and model carrier and their agreement from one model bench run, after checking its tolerance."""
    logs = sorted(folder.glob("spec/model/*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"expected one model run under {folder}, found {len(logs)}")
    header = logs[0].parent / "header.spice"
    options = re.findall(r"^\.option.*$", header.read_text(), re.MULTILINE) if header.is_file() else None
    if options is None:
        raise RecordError(f"{logs[0].parent} has no header.spice, so its tolerance is unknown")
    given = re.findall(r"\breltol=(\S+)", " ".join(options))
    wanted = tolerance.split("=")[1] if "=" in tolerance else None
    if (wanted is None and given) or (wanted is not None and (len(given) != 1 or float(given[0]) != float(wanted))):
        raise RecordError(f"{header} sets reltol {given or 'nowhere'}, not {wanted or 'the default'}")
    if "Xmerged" not in (logs[0].parent / "cells.spice").read_text():
        raise RecordError(f"{logs[0].parent}/cells.spice does not hold the extracted op-amp with merged fingers")
    text = logs[0].read_text(errors="replace")
    figures = {}
    for name in ("transistor_carrier_mhz", "carrier_mhz", "carrier_error_pct"):
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"{logs[0]} prints {len(found)} values of {name}; its end: {text.strip()[-300:]}")
        figures[name] = float(found[0])
    return figures


def run_model(corner, temperature, tolerance, out):
    folder = out / tolerance.replace("=", "_") / corner
    command = ["signoff", "sim", TOLERANCES[tolerance], "model", "--corner", corner, "--at", f"temp={temperature}", "--samples", "0",
               "-j", "1", "--out", str(folder)]
    say(f"model at {corner}, {temperature} C, {tolerance} tolerances: {' '.join(command)}")
    subprocess.run(command, check=False, capture_output=True, text=True)
    figures = model_figures(folder, tolerance)
    say(f"  {corner} {tolerance}: transistor {figures['transistor_carrier_mhz']:.4f} MHz, model {figures['carrier_mhz']:.4f} MHz, "
        f"error {figures['carrier_error_pct']:.3f}%")
    return figures


def tolerance_record(arguments):
    from thimod.model_records import CORNERS, RecordError as CommitError, commit

    try:
        revision = commit()
    except CommitError as error:
        raise RecordError(str(error)) from None
    temperatures = {corner: temperature for corner, _, temperature in CORNERS}
    runs = [(corner, temperatures[corner], tolerance) for tolerance in TOLERANCES for corner in TOLERANCE_CORNERS]
    print(f"tolerance record: {len(runs)} model bench runs (about 3 to 6 CPU minutes each), {arguments.jobs} at a time", flush=True)
    out = Path(arguments.out)
    results, failures = {}, []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(run_model, corner, temperature, tolerance, out): (corner, tolerance) for corner, temperature, tolerance in runs}
        for number, future in enumerate(as_completed(futures), 1):
            try:
                results[futures[future]] = future.result()
            except (RecordError, OSError) as error:
                failures.append(f"{futures[future]}: {error}")
            print(f"[{number}/{len(runs)}] done", flush=True)
    if failures:
        raise RecordError("; ".join(failures) + "; no record written")

    # Agreement that changes side of the limit with the tolerance
    flips = [corner for corner in TOLERANCE_CORNERS
             if len({results[(corner, tolerance)]["carrier_error_pct"] <= AGREEMENT_PCT for tolerance in TOLERANCES}) > 1]
    rows = [{"corner": corner, "temp_c": temperature, "tolerance": tolerance,
             "transistor_carrier_mhz": f"{results[(corner, tolerance)]['transistor_carrier_mhz']:.4f}",
             "model_carrier_mhz": f"{results[(corner, tolerance)]['carrier_mhz']:.4f}",
             "carrier_error_pct": f"{results[(corner, tolerance)]['carrier_error_pct']:.3f}",
             "within_10_pct": "yes" if results[(corner, tolerance)]["carrier_error_pct"] <= AGREEMENT_PCT else "no",
             "source": "model bench: blocks and idle run on transistors, extracted op-amp, other blocks schematic"}
            for corner, temperature, tolerance in runs]
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    with record.open("w", newline="") as handle:
        handle.write(f"# made by: {arguments.made_by} on commit {revision}\n")
        handle.write("# model bench (signoff sim CONFIG model --samples 0) at each corner's own temperature; default is ngspice's reltol "
                     "of 1e-3 (signoff/thimod.toml), reltol=1e-4 puts it into every deck of the bench (records/reltol.toml)\n")
        handle.write(f"# corners where the agreement crosses {AGREEMENT_PCT:g}% between the two: {', '.join(flips) or 'none'}\n")
        writer = csv.DictWriter(handle, fieldnames=TOLERANCE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {record}; agreement crosses {AGREEMENT_PCT:g}% with the tolerance at: {', '.join(flips) or 'no corner'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.records")
    commands = parser.add_subparsers(dest="kind", required=True)
    command = commands.add_parser("carrier-starts", help="idle carrier on transistors over 2000 clocks from the model sweep's starts")
    command.add_argument("--out", default="build/records/carrier_starts")
    command.add_argument("--record", default="doc/records/carrier_starts.csv")
    command.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3)
    command.add_argument("--sweep", default=SWEEP, help="record of the model's start sweep, every start")
    command.add_argument("--clocks", type=int, default=CLOCKS)
    command.add_argument("--window", type=int, default=WINDOW)
    command.add_argument("--max-runs", type=int, default=MAX_RUNS)
    command.add_argument("--fixed-starts", action="store_true", help="also run the six fixed starts at slow, 105 C and fast, -40 C if they fit")
    command.add_argument("--made-by", default="make carrier-starts")
    command = commands.add_parser("tolerance", help="model bench carrier agreement at the default tolerances and at reltol=1e-4")
    command.add_argument("--out", default="build/records/tolerance")
    command.add_argument("--record", default="doc/records/carrier_tolerance.csv")
    command.add_argument("--jobs", type=int, choices=(1, 2, 3), default=2)
    command.add_argument("--made-by", default="make tolerance-record")
    arguments = parser.parse_args(argv)
    try:
        return {"carrier-starts": carrier_starts, "tolerance": tolerance_record}[arguments.kind](arguments)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
