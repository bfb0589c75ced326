"""Carrier over random starting states"""

import argparse
import csv
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thimod import measure, model
from thimod.clocked import run_lengths
from thimod.model_records import CORNERS, RecordError, commit, load, run_model

STARTS = 1000
CLOCKS = 2000
WINDOW = 1000
SEED = 20261221
SWING = 0.5
CHUNK = 250
AIM_MHZ = (10.5, 16.0)
LIMIT_MHZ = (10.0, 16.666)

FIELDS = ("corner", "start", "y1_start", "y2_start", "y1_start_v", "y2_start_v", "dout_start", "decision_start",
          "carrier_mhz", "run_lengths", "aim_10.5_to_16.0", "limit_10_to_16.666")
SUMMARY_FIELDS = ("corner", "starts", "lowest_mhz", "highest_mhz", "outside_aim", "outside_limit",
                  "lowest_start", "lowest_y1_v", "lowest_y2_v", "lowest_dout", "lowest_decision",
                  "highest_start", "highest_y1_v", "highest_y2_v", "highest_dout", "highest_decision")


def draw_starts(count, seed=SEED, swing=SWING):
    """The defined start, then count starts with y1 and y2 uniform over +-swing (DAC units) and random logic."""
    if count < 1:
        raise RecordError(f"the sweep needs at least one random start, got {count}")
    generator = np.random.default_rng(seed)
    y = generator.uniform(-swing, swing, (count, 2))
    logic = generator.choice((-1, 1), (count, 2))
    return [model.Start()] + [model.Start(float(y1), float(y2), int(dout), int(decision))
                              for (y1, y2), (dout, decision) in zip(y, logic)]


def describe(bits, clock_hz):
    """Carrier and run-length counts of one window; no carrier where fewer than three rising edges fall in it."""
    lengths = Counter(run_lengths(bits))
    counts = " ".join(f"{length}:{lengths[length]}" for length in sorted(lengths))
    try:
        return measure.carrier_hz(bits, clock_hz), counts
    except measure.BitstreamError:
        return None, counts


def verdict(carrier_hz, bounds_mhz):
    return "pass" if carrier_hz is not None and bounds_mhz[0] <= carrier_hz / 1e6 <= bounds_mhz[1] else "miss"


def sweep_corner(corner, blocks, starts, clocks=CLOCKS, window=WINDOW, seed=SEED, chunk=CHUNK, noisy=True):
    """One row a start: carrier over the last window clocks of a zero-input run, noisy unless noisy is False."""
    if noisy and not (blocks.noise1_v2_hz > 0 and blocks.noise2_v2_hz > 0):
        raise RecordError(f"the blocks of {corner} hold no noise figures, so the sweep would run noiseless")
    if not 3 <= window <= clocks:
        raise RecordError(f"a window of {window} clocks does not fit a run of {clocks}")
    rows = []
    for first in range(0, len(starts), chunk):
        batch = starts[first:first + chunk]
        run = model.simulate(blocks, clocks, np.zeros(len(batch)), starts=batch, noisy=np.full(len(batch), noisy, dtype=bool),
                             seed=seed + first)
        for offset, (start, bits) in enumerate(zip(batch, run.bits)):
            carrier, counts = describe(bits[-window:], blocks.clock_hz)
            rows.append({"corner": corner, "start": first + offset, "y1_start": f"{start.y1:.5f}", "y2_start": f"{start.y2:.5f}",
                         "y1_start_v": f"{start.y1 * blocks.vdd:.4f}", "y2_start_v": f"{start.y2 * blocks.vdd:.4f}",
                         "dout_start": int(start.dout > 0), "decision_start": int(start.decision > 0),
                         "carrier_mhz": "" if carrier is None else f"{carrier / 1e6:.4f}", "run_lengths": counts,
                         "aim_10.5_to_16.0": verdict(carrier, AIM_MHZ), "limit_10_to_16.666": verdict(carrier, LIMIT_MHZ)})
        print(f"  {corner}: {min(first + chunk, len(starts))} of {len(starts)} starts", flush=True)
    return rows


def summarise(corner, rows):
    """Lowest and highest carrier with their starts, and the count outside the aim and the limit.

    A start with no carrier counts as the lowest, because its loop stopped oscillating.
    """
    def carrier(row):
        return float(row["carrier_mhz"]) if row["carrier_mhz"] else 0.0

    lowest = min(rows, key=carrier)
    highest = max(rows, key=carrier)
    summary = {"corner": corner, "starts": len(rows), "lowest_mhz": f"{carrier(lowest):.4f}", "highest_mhz": f"{carrier(highest):.4f}",
               "outside_aim": sum(row["aim_10.5_to_16.0"] == "miss" for row in rows),
               "outside_limit": sum(row["limit_10_to_16.666"] == "miss" for row in rows)}
    for name, row in (("lowest", lowest), ("highest", highest)):
        summary.update({f"{name}_start": row["start"], f"{name}_y1_v": row["y1_start_v"], f"{name}_y2_v": row["y2_start_v"],
                        f"{name}_dout": row["dout_start"], f"{name}_decision": row["decision_start"]})
    return summary


def find_blocks(runs, corners):
    """blocks.json of each corner under runs/CORNER, as model_records leaves them."""
    found, missing = {}, []
    for corner in corners:
        paths = sorted((Path(runs) / corner).glob("spec/model/*/blocks.json"))
        if len(paths) == 1:
            found[corner] = paths[0]
        else:
            missing.append(f"{corner} ({len(paths)} files)")
    if missing:
        raise RecordError(f"{runs} does not hold exactly one blocks.json for {', '.join(missing)}; run with --run-models or give a folder "
                          f"of model runs")
    return found


def write(path, fields, rows, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}: {len(rows)} lines", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.start_sweep")
    parser.add_argument("--runs", default="build/model_records", help="folder of model runs, one folder a corner as make model-records leaves them")
    parser.add_argument("--run-models", action="store_true", help="run the model bench at every corner first")
    parser.add_argument("--corners", default=",".join(corner for corner, _, _ in CORNERS))
    parser.add_argument("--starts", type=int, default=STARTS)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    parser.add_argument("--window", type=int, default=WINDOW)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2)
    parser.add_argument("--output", default="doc/records/model_start_sweep.csv")
    parser.add_argument("--summary", default="doc/records/model_start_sweep_summary.csv")
    parser.add_argument("--made-by", default="make start-sweep")
    arguments = parser.parse_args(argv)
    known = {corner: (config, temperature) for corner, config, temperature in CORNERS}
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        unknown = [corner for corner in corners if corner not in known]
        if unknown or not corners:
            raise RecordError(f"unknown corners {unknown or arguments.corners!r}; known: {', '.join(known)}")
        if arguments.clocks < arguments.window or arguments.window < 3:
            raise RecordError(f"a window of {arguments.window} clocks does not fit a run of {arguments.clocks}")
        revision = commit()

        # Characterise the corners, or take the runs given
        runs = Path(arguments.runs)
        if arguments.run_models:
            print(f"running the model bench at {len(corners)} corners, {arguments.jobs} at a time (about 5 CPU minutes each)", flush=True)
            runs.mkdir(parents=True, exist_ok=True)
            with ThreadPoolExecutor(arguments.jobs) as pool:
                dict(pool.map(lambda corner: (corner, run_model(corner, *known[corner], runs)), corners))
        paths = find_blocks(runs, corners)
        loaded = {corner: load(path)[0] for corner, path in paths.items()}

        # Sweep every corner from the same starts
        starts = draw_starts(arguments.starts, arguments.seed)
        print(f"start sweep: {len(corners)} corners, {len(starts)} starts each (the defined start and {arguments.starts} random), "
              f"{arguments.clocks} clocks a run with noise, carrier over the last {arguments.window}; about 10 to 30 s a corner", flush=True)
        rows, summaries = [], []
        for number, corner in enumerate(corners, 1):
            began = time.monotonic()
            print(f"[{number}/{len(corners)}] {corner} from {paths[corner]}", flush=True)
            found = sweep_corner(corner, loaded[corner], starts, arguments.clocks, arguments.window, arguments.seed)
            rows += found
            summaries.append(summarise(corner, found))
            s = summaries[-1]
            print(f"  {corner}: {s['lowest_mhz']} to {s['highest_mhz']} MHz, {s['outside_aim']} starts outside 10.5 to 16.0 MHz, "
                  f"{s['outside_limit']} outside 10 to 16.666 MHz ({time.monotonic() - began:.0f} s)", flush=True)
    except (RecordError, model.ModelError, measure.BitstreamError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write both records, misses included
    header = [f"made by {arguments.made_by} on commit {revision}",
              f"loop model with noise, {arguments.starts} random starts (seed {arguments.seed}) and the defined start, "
              f"{arguments.clocks} clocks, carrier over the last {arguments.window}; y in VDD differential, _v in volts at the corner's supply",
              "blocks from " + ", ".join(f"{corner}: {path}" for corner, path in paths.items())]
    write(arguments.output, FIELDS, rows, header)
    write(arguments.summary, SUMMARY_FIELDS, summaries, header)
    return 0


if __name__ == "__main__":
    sys.exit(main())
