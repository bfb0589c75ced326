"""Mismatch record of the offsets and the idle carrier"""

import argparse
import math
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

from thimod import model_records

CONFIG = "signoff/thimod.toml"
CORNER_TEMPERATURES = {"tt": 27, "slow": -40, "fast": 105}
FIGURES = {
    "opamp_offset": ["opamp_offset_mv", "output_cm_offset_mv"],
    "comparator_offset": ["comparator_offset_mv", "comparator_hysteresis_mv"],
    "idle": ["carrier_mhz"],
}
CARRIER_MHZ = (10.0, 16.666)
POLL_SECONDS = 20
FINISHED = "Simulation executed from .control section"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


class RecordError(Exception):
    pass


def read_figures(text, names):
    """Last value printed under each name as `name = number`; absent names are left out."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            value = float(match.group(2))
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def sample_folders(bench_folder):
    """Run folders of one bench by sample number, from names ending in _sample_N."""
    folders = {}
    for folder in bench_folder.iterdir():
        match = re.search(r"_sample_(\d+)$", folder.name)
        if folder.is_dir() and match:
            folders[int(match.group(1))] = folder
    return folders


def read_samples(bench_folder, names, samples):
    """One row per sample and figure, with None where the sample gave no value."""
    folders = sample_folders(bench_folder) if bench_folder.is_dir() else {}
    rows = []
    for sample in range(1, samples + 1):
        text = ""
        folder = folders.get(sample)
        if folder is not None:
            for log in ("run.log", "post.log"):
                if (folder / log).is_file():
                    text += (folder / log).read_text(errors="replace") + "\n"
        values = read_figures(text, names)
        rows.extend((sample, name, values.get(name)) for name in names)
    return rows


def summarise(values):
    """Count, mean, sigma (n - 1), least and greatest of the values that exist."""
    present = [value for value in values if value is not None]
    count = len(present)
    if count == 0:
        return {"count": 0, "missing": len(values), "mean": None, "sigma": None, "least": None, "greatest": None}
    mean = sum(present) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in present) / (count - 1)) if count > 1 else None
    return {
        "count": count,
        "missing": len(values) - count,
        "mean": mean,
        "sigma": sigma,
        "least": min(present),
        "greatest": max(present),
    }


def carrier_outside(rows):
    """Samples whose carrier lies outside the specification's window."""
    low, high = CARRIER_MHZ
    return [row for row in rows if row[2] == "carrier_mhz" and row[3] is not None and not low <= row[3] <= high]


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def write_csv(path, command, revision, rows):
    lines = [f"# made by {command} on commit {revision}", "corner,sample,figure,value"]
    lines += [f"{corner},{sample},{name},{'missing' if value is None else repr(value)}" for corner, sample, name, value in rows]
    path.write_text("\n".join(lines) + "\n")


def write_summary(path, command, revision, rows, corners):
    lines = [
        "# Mismatch record",
        "",
        f"Made by `{command}` on commit {revision} with `signoff sim`, the op-amp from its extracted layout and the other blocks from their schematics, one fixed seed a sample, each corner at its own temperature.",
        "",
        "| Corner | Figure | Samples | Missing | Mean | Sigma | Least | Greatest |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for names in FIGURES.values():
            for name in names:
                spread = summarise([value for row_corner, _, row_name, value in rows if row_corner == corner and row_name == name])
                lines.append(
                    f"| {corner} | {name} | {spread['count']} | {spread['missing']} | {number(spread['mean'])} | "
                    f"{number(spread['sigma'])} | {number(spread['least'])} | {number(spread['greatest'])} |"
                )
    outside = carrier_outside(rows)
    missing = sum(1 for row in rows if row[3] is None)
    lines.append("")
    if outside:
        listed = ", ".join(f"{corner} sample {sample} ({value:.3f} MHz)" for corner, sample, _, value in outside)
        lines.append(f"The carrier left the 10 to 16.666 MHz window in {len(outside)} samples: {listed}.")
    else:
        lines.append("Every carrier that was measured lies within the 10 to 16.666 MHz window.")
    if missing:
        lines.append(f"{missing} values are missing because their runs printed no figure, and count as failures.")
    path.write_text("\n".join(lines) + "\n")


def run_bench(bench, corner, samples, cores, out_folder):
    command = [
        "signoff", "sim", CONFIG, bench,
        "--corner", corner,
        "--at", f"temp={CORNER_TEMPERATURES[corner]}",
        "--samples", str(samples),
        "-j", str(cores),
        "--out", str(out_folder),
    ]
    print(f"running {bench} at {corner}, {samples} samples: {shlex.join(command)}", flush=True)
    bench_folder = out_folder / "spec" / bench
    log = out_folder.with_name(out_folder.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)

    # report finished samples while signoff runs
    with open(log, "w") as output, subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT) as process:
        reported = 0
        while process.poll() is None:
            time.sleep(POLL_SECONDS)
            done = finished_samples(bench_folder)
            if done != reported:
                print(f"  {done} of {samples} samples finished", flush=True)
                reported = done
    for line in log.read_text(errors="replace").strip().splitlines():
        print(f"  {line}", flush=True)
    return bench_folder


def finished_samples(bench_folder):
    if not bench_folder.is_dir():
        return 0
    count = 0
    for folder in sample_folders(bench_folder).values():
        log = folder / "run.log"
        if log.is_file() and FINISHED in log.read_text(errors="replace"):
            count += 1
    return count


def mismatch(arguments):
    corners = arguments.corners.split(",")
    for corner in corners:
        if corner not in CORNER_TEMPERATURES:
            raise RecordError(f"unknown corner {corner!r}, expected one of {', '.join(CORNER_TEMPERATURES)}")
    if arguments.samples < 2:
        raise RecordError("signoff sim runs 2 or more mismatch samples, not one")
    command = shlex.join(["python3", "-m", "thimod.mismatch"] + (arguments.argv or []))
    try:
        revision = model_records.commit()
    except model_records.RecordError as error:
        raise RecordError(str(error)) from None

    # run each bench at each corner and read its samples
    rows = []
    steps = len(corners) * len(FIGURES)
    step = 0
    for corner in corners:
        for bench, names in FIGURES.items():
            step += 1
            print(f"[{step}/{steps}]", end=" ", flush=True)
            bench_folder = run_bench(bench, corner, arguments.samples, arguments.cores, Path(arguments.work) / f"{bench}_{corner}")
            found = read_samples(bench_folder, names, arguments.samples)
            rows.extend((corner, sample, name, value) for sample, name, value in found)
            missing = sum(1 for _, _, value in found if value is None)
            print(f"  read {len(found) - missing} of {len(found)} values", flush=True)

    # write the record and its summary
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    write_csv(output, command, revision, rows)
    summary = output.with_suffix(".md")
    write_summary(summary, command, revision, rows, corners)
    print(f"wrote {output} and {summary}")

    # fail on a missing value or a carrier outside its window
    missing = sum(1 for row in rows if row[3] is None)
    outside = carrier_outside(rows)
    if missing or outside:
        print(f"record has {missing} missing values and {len(outside)} carriers outside the window")
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m thimod.mismatch")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--work", default="build/mismatch")
    parser.add_argument("--output", default="doc/records/mismatch.csv")
    arguments = parser.parse_args(argv)
    arguments.argv = argv
    try:
        return mismatch(arguments)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
