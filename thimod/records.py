"""Recorded carrier sweep over starting states"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/thimod.toml"
LIMIT_MHZ = (10.0, 16.666)
AIM_MHZ = (10.5, 16.0)
# Each process corner at the temperature that the locked corners leave out
TEMPERATURES = {"slow": 105, "fast": -40}
SWEEP_SUMMARY = "doc/records/model_start_sweep_summary.csv"

# Starting states: y1 and y2 in V differential, dout and held decision 1 high, 0 low
STARTS = {
    "defined": (0.0, 0.0, 1, 1),
    "y1_low": (-0.1, 0.0, 1, 1),
    "y1_high": (0.2, 0.0, 1, 1),
    "y2_low_dout_low": (0.0, -0.2, 0, 0),
    "y2_high_decision_low": (0.1, 0.3, 1, 0),
    "mid_swing": (-0.2, 0.15, 0, 1),
}

FIELDS = ("corner", "temp_c", "start", "y1_start_v", "y2_start_v", "dout_start", "decision_start",
          "carrier_mhz", "limit_10_to_16.666", "aim_10.5_to_16.0", "source")


class RecordError(RuntimeError):
    """A run that gave no carrier, or a sweep that cannot be read."""


def verdict(value, bounds):
    return "pass" if bounds[0] <= value <= bounds[1] else "miss"


def carrier_of(folder):
    """carrier_mhz printed by the run's post script."""
    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"{folder} has no post.log, so the run printed no carrier")
    found = re.findall(r"^carrier_mhz = ([-+0-9.eE]+)$", log.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{log} prints no carrier_mhz (the post script stopped:\n{log.read_text().strip()})")
    return float(found[0])


def worst_starts(summary):
    """The starts of the lowest and the highest carrier over every corner of the model's start sweep."""
    path = Path(summary)
    if not path.is_file():
        raise RecordError(f"no start sweep summary at {path}; run make start-sweep first")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    try:
        rows = list(csv.DictReader(lines))
        lowest = min(rows, key=lambda row: float(row["lowest_mhz"]))
        highest = max(rows, key=lambda row: float(row["highest_mhz"]))
        found = {}
        for name, row in (("lowest", lowest), ("highest", highest)):
            state = (float(row[f"{name}_y1_v"]), float(row[f"{name}_y2_v"]), int(row[f"{name}_dout"]), int(row[f"{name}_decision"]))
            if state[2:] not in ((0, 0), (0, 1), (1, 0), (1, 1)):
                raise ValueError(f"dout and decision of the {name} start must be 0 or 1, got {state[2:]}")
            found[f"sweep_{name}_{row['corner']}_{int(row[f'{name}_start'])}"] = state
    except (KeyError, ValueError, TypeError) as error:
        raise RecordError(f"cannot read the worst starts from {path}: {error!r}") from None
    return found


def run_start(name, state, corner, out):
    """Simulate one starting state at one corner and its temperature, and read the carrier."""
    y1, y2, dout, decision = state
    temp = TEMPERATURES[corner]
    folder = out / name / corner
    command = ["signoff", "sim", CONFIG, "idle", "--corner", corner, "-j", "1", "--samples", "0", "--out", str(folder),
               "--at", f"temp={temp}", "--at", f"y1_start={y1}", "--at", f"y2_start={y2}",
               "--at", f"dout_start={dout}", "--at", f"decision_start={decision}"]
    print(f"start {name} at {corner}, {temp} C: {' '.join(command)}", flush=True)
    subprocess.run(command, check=False, capture_output=True)

    # Read the run of this start
    pattern = re.compile(rf"^{corner}_.*temp_{float(temp)}(_|$)")
    runs = [path for path in (folder / "spec" / "idle").glob("*") if pattern.match(path.name)]
    if len(runs) != 1:
        raise RecordError(f"start {name}: expected one run at {corner}, {temp} C under {folder}, found {len(runs)}")
    carrier = carrier_of(runs[0])
    row = {"corner": corner, "temp_c": temp, "start": name, "y1_start_v": y1, "y2_start_v": y2,
           "dout_start": dout, "decision_start": decision, "carrier_mhz": f"{carrier:.4f}",
           "limit_10_to_16.666": verdict(carrier, LIMIT_MHZ), "aim_10.5_to_16.0": verdict(carrier, AIM_MHZ),
           "source": "extracted op-amp, other blocks schematic"}
    print(f"  {name} at {corner} {temp:>4} C  {carrier:8.4f} MHz  limit {row['limit_10_to_16.666']}, aim {row['aim_10.5_to_16.0']}",
          flush=True)
    return row


def carrier_starts(arguments):
    from thimod.model_records import RecordError as CommitError, commit

    out = Path(arguments.out)
    try:
        revision = commit()
    except CommitError as error:
        raise RecordError(str(error)) from None
    starts = {**STARTS, **worst_starts(arguments.sweep)}
    if arguments.only:
        chosen = arguments.only.split(",")
        unknown = [name for name in chosen if name not in starts]
        if unknown:
            raise RecordError(f"unknown starts {unknown}; known: {', '.join(starts)}")
        starts = {name: starts[name] for name in chosen}
    runs = [(name, state, corner) for name, state in starts.items() for corner in TEMPERATURES]
    print(f"carrier starts: {len(starts)} starting states at {', '.join(f'{c} {t} C' for c, t in TEMPERATURES.items())}, "
          f"{len(runs)} idle runs of about 2 CPU minutes, {arguments.jobs} at a time", flush=True)

    # Run every start at every corner, keeping each run's carrier or its failure
    rows, failures = [], []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run_start, name, state, corner, out) for name, state, corner in runs]
        for number, future in enumerate(futures, 1):
            try:
                rows.append(future.result())
            except RecordError as error:
                failures.append(str(error))
            print(f"[{number}/{len(runs)}] done", flush=True)
    if failures:
        raise RecordError("; ".join(failures) + "; no record written")

    # Write the record, misses included
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    with record.open("w", newline="") as handle:
        handle.write(f"# made by: {arguments.made_by} on commit {revision}\n")
        handle.write(f"# worst starts from {arguments.sweep}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    misses = [row for row in rows if row["limit_10_to_16.666"] == "miss"]
    print(f"wrote {len(rows)} runs to {record}, {len(misses)} outside 10 to 16.666 MHz, "
          f"{sum(row['aim_10.5_to_16.0'] == 'miss' for row in rows)} outside the 10.5 to 16.0 MHz aim")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.records")
    commands = parser.add_subparsers(dest="record", required=True)
    command = commands.add_parser("carrier-starts", help="idle carrier over starting states at slow, 105 C and fast, -40 C")
    command.add_argument("--out", default="build/records/carrier_starts")
    command.add_argument("--record", default="doc/records/carrier_starts.csv")
    command.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    command.add_argument("--sweep", default=SWEEP_SUMMARY, help="summary of the model's start sweep, for its worst starts")
    command.add_argument("--only", default="", help="comma-separated starts to run, while testing")
    command.add_argument("--made-by", default="make carrier-starts")
    arguments = parser.parse_args(argv)
    try:
        return carrier_starts(arguments)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
