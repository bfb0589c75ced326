"""CPU of a sign-off run from its logs

Sums ngspice's analysis time for each bench of a `signoff run` or
`signoff sim` output folder, and for the loop model its own count of its
simulators' and its Python CPU. The figures leave out the time of signoff
itself, of the post scripts and of the layout checks. A simulator's log (one
with its deck beside it) that holds no analysis time fails the sum.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")
PYTHON = re.compile(r"^python_cpu_s = ([0-9.]+)", re.MULTILINE)
SIMULATORS = re.compile(r"^ngspice_cpu_s = ([0-9.]+)", re.MULTILINE)


def bench_of(path, root):
    """Bench and run of a log below ROOT/.../spec/BENCH/RUN/."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        return None
    index = parts.index("spec")
    if len(parts) < index + 4:
        return None
    return parts[index + 1], "/".join(parts[: index]) + ":" + parts[index + 2]


def command_total(path):
    """The model's own count of its simulators' and its Python CPU, or None where its log has none."""
    text = path.read_text(errors="replace")
    simulators = SIMULATORS.findall(text)
    if not simulators:
        return None
    return sum(float(value) for value in simulators + PYTHON.findall(text))


def log_seconds(path):
    """CPU seconds that one log adds to its run."""
    text = path.read_text(errors="replace")
    command = path.parent / "command.log"
    counted = command_total(command) if command.is_file() else None
    if path.name == "command.log":
        if counted is not None:
            return counted

        # An older command log: its decks' own logs hold their times, else it repeats them
        decks = [p for p in path.parent.glob("*.log") if p.name != "command.log"]
        times = [] if decks else [float(value) for value in ANALYSIS.findall(text)]
        return sum(times + [float(value) for value in PYTHON.findall(text)])
    if counted is not None:
        return 0.0

    # A deck's own log holds its analysis time once; a simulator's log without it
    # (a crash, or a deck without rusage) cannot be counted, so the sum fails
    times = [float(value) for value in ANALYSIS.findall(text)]
    if times:
        return times[-1]
    if simulator_log(path):
        raise ValueError(f"{path} is a simulator's log with no analysis time, so its CPU cannot be counted")
    return 0.0


def simulator_log(path):
    """A log that ngspice wrote: its deck lies beside it under the same name."""
    return path.with_suffix(".sp").is_file()


def run_seconds(root):
    """CPU seconds of each run, keyed by bench and run."""
    root = Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"no run folder at {root}")
    runs = defaultdict(float)
    for path in sorted(root.rglob("*.log")):
        found = bench_of(path, root)
        if found is None:
            continue
        seconds = log_seconds(path)
        if seconds:
            runs[found] += seconds
    if not runs:
        raise ValueError(f"no bench log with an analysis time below {root}")
    return dict(runs)


def collect(root):
    """CPU seconds and run count of each bench."""
    table = defaultdict(lambda: [0, 0.0])
    for (bench, _), seconds in run_seconds(root).items():
        table[bench][0] += 1
        table[bench][1] += seconds
    return dict(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.cpu")
    parser.add_argument("root", help="output folder of signoff run or signoff sim, e.g. build/signoff/thimod")
    arguments = parser.parse_args(argv)
    try:
        runs = run_seconds(arguments.root)
    except (FileNotFoundError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    benches = defaultdict(list)
    for (bench, _), seconds in runs.items():
        benches[bench].append(seconds)
    total = 0.0
    print(f"{'bench':24s} {'runs':>5s} {'cpu_s':>9s} {'least_s':>9s} {'most_s':>9s}")
    for bench, seconds in sorted(benches.items(), key=lambda item: -sum(item[1])):
        print(f"{bench:24s} {len(seconds):5d} {sum(seconds):9.0f} {min(seconds):9.1f} {max(seconds):9.1f}")
        total += sum(seconds)
    print(f"total_cpu_min = {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
