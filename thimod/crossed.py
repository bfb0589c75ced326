"""Crossed-corner record

Runs each block's shortest bench once at every corner of records/crossed.toml
through `signoff sim` and writes one CSV line for each row that the run
judged, misses and unmeasured rows too.
"""

import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thimod.start_sweep import RecordError as SweepError
from thimod.start_sweep import commit

CONFIG = "records/crossed.toml"
CORNERS = (
    ("ss_cold_low_rc", -40),
    ("ff_hot_low_supply_high_rc", 105),
    ("tt_low_rc", 27),
    ("tt_high_rc", 27),
)
BENCHES = ("loop_gain", "cm_step", "startup", "opamp_swing", "idle", "idle_start", "swing")
SAMPLES = {"swing": 3}
ROW = re.compile(r"^row (?P<row>[\w]+), (?P<verdict>[^:]+): (?P<detail>.*)$")
FIGURE = re.compile(r"^(?P<value>[-+0-9.eE]+) (?P<unit>\S*)")


class RecordError(RuntimeError):
    """A bench gave no verdict that can be recorded."""


def parse(text, bench, corner):
    """Rows that one `signoff sim` run judged, as (row, verdict, value, unit, detail)."""
    found = []
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        figure = FIGURE.match(match["detail"])
        value, unit = (figure["value"], figure["unit"]) if figure and "met" in match["verdict"] else ("", "")
        found.append((match["row"], match["verdict"], value, unit, match["detail"]))
    if not found:
        raise RecordError(f"{bench} at {corner} judged no row; its output ends: {text.strip()[-300:]}")
    return found


def run_bench(bench, config, corner, temperature, out):
    """Runs of BENCH at one crossed corner, at that corner's own temperature, with mismatch samples where SAMPLES asks."""
    samples = SAMPLES.get(bench, 0)
    print(f"{bench} at {corner}, {temperature} C: running{f' with {samples} mismatch samples' if samples else ''}", flush=True)
    done = subprocess.run(
        ["signoff", "sim", config, bench, "--corner", corner, "--at", f"temp={temperature}", "--samples", str(samples),
         "-j", "1", "--out", str(out / f"{bench}_{corner}")],
        capture_output=True,
        text=True,
    )
    lines = [[corner, temperature, bench, row, verdict, value, unit, detail]
             for row, verdict, value, unit, detail in parse(done.stdout + done.stderr, bench, corner)]
    print(f"{bench} at {corner}: {len(lines)} rows", flush=True)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.crossed")
    parser.add_argument("--output", default="doc/records/crossed_corners.csv")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--benches", default=",".join(BENCHES), help="comma-separated bench names")
    parser.add_argument("--jobs", type=int, default=3, help="runs at once, one thread each")
    parser.add_argument("--work", default="build/crossed", help="folder for the runs")
    arguments = parser.parse_args(argv)
    if not Path(arguments.config).is_file():
        print(f"error: no configuration at {arguments.config}", file=sys.stderr)
        return 1
    if arguments.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 1
    benches = [name for name in arguments.benches.split(",") if name]
    try:
        revision = commit()
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"crossed corners: {len(benches)} benches at {len(CORNERS)} corners, 20 to 400 s of CPU a run", flush=True)
    try:
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = [(bench, corner, temperature) for bench in benches for corner, temperature in CORNERS]
            results = list(pool.map(lambda run: run_bench(run[0], arguments.config, run[1], run[2], Path(arguments.work)), runs))
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        handle.write(f"# made by python3 -m thimod.crossed --output {arguments.output} (make crossed) on commit {revision}, "
                     "schematic unless the configuration gives a layout\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "temperature_c", "bench", "row", "verdict", "value", "unit", "detail"])
        for lines in results:
            writer.writerows(lines)
    misses = [line for lines in results for line in lines if not line[4].startswith("met")]
    print(f"wrote {output}: {sum(len(lines) for lines in results)} rows, {len(misses)} not met")
    for line in misses:
        print(f"  not met: {line[3]} at {line[0]}: {line[7][:160]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
