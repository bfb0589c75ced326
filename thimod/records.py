"""Recorded carrier sweep over starting states

Runs the idle bench on transistors from several starting states at the slow
and fast corners, each at -40, 27 and 105 C, and writes one line a run.
"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/thimod.toml"
LIMIT_MHZ = (10.0, 16.666)
AIM_MHZ = (10.5, 16.0)
TEMPERATURES = (-40, 27, 105)
CORNERS = ("slow", "fast")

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


def run_start(name, state, out, jobs):
    """Simulate one starting state at every corner and temperature, and read the carriers."""
    y1, y2, dout, decision = state
    folder = out / name
    command = ["signoff", "sim", CONFIG, "idle", "--corner", ",".join(CORNERS), "-j", str(jobs), "--samples", "0", "--out", str(folder),
               "--at", "temp=" + ",".join(str(t) for t in TEMPERATURES),
               "--at", f"y1_start={y1}", "--at", f"y2_start={y2}",
               "--at", f"dout_start={dout}", "--at", f"decision_start={decision}"]
    print(f"start {name}: {' '.join(command)}", flush=True)
    subprocess.run(command, check=False)

    # Read every run of this start
    rows = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            pattern = re.compile(rf"^{corner}_.*temp_{float(temp)}(_|$)")
            runs = [path for path in (folder / "spec" / "idle").glob("*") if pattern.match(path.name)]
            if len(runs) != 1:
                raise RecordError(f"start {name}: expected one run at {corner}, {temp} C under {folder}, found {len(runs)}")
            carrier = carrier_of(runs[0])
            rows.append({"corner": corner, "temp_c": temp, "start": name, "y1_start_v": y1, "y2_start_v": y2,
                         "dout_start": dout, "decision_start": decision, "carrier_mhz": f"{carrier:.4f}",
                         "limit_10_to_16.666": verdict(carrier, LIMIT_MHZ), "aim_10.5_to_16.0": verdict(carrier, AIM_MHZ),
                         "source": "extracted op-amp, other blocks schematic"})
            print(f"  {corner} {temp:>4} C  {carrier:8.4f} MHz  limit {rows[-1]['limit_10_to_16.666']}, aim {rows[-1]['aim_10.5_to_16.0']}", flush=True)
    return rows


def carrier_starts(arguments):
    out = Path(arguments.out)
    rows = []
    for number, (name, state) in enumerate(STARTS.items(), 1):
        print(f"[{number}/{len(STARTS)}] starting state {name}", flush=True)
        rows += run_start(name, state, out, arguments.jobs)

    # Write the record, misses included
    record = Path(arguments.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    with record.open("w", newline="") as handle:
        handle.write(f"# made by: {arguments.made_by}\n")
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
    command = commands.add_parser("carrier-starts", help="idle carrier over starting states at slow and fast")
    command.add_argument("--out", default="build/records/carrier_starts")
    command.add_argument("--record", default="doc/records/carrier_starts.csv")
    command.add_argument("--jobs", type=int, choices=(1, 2, 3), default=3)
    command.add_argument("--made-by", default="make carrier-starts")
    arguments = parser.parse_args(argv)
    try:
        return carrier_starts(arguments)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
