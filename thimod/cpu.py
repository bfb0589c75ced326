"""CPU of a sign-off run from its logs

Sums ngspice's analysis time and the loop model's own Python time for each
bench of a `signoff run` or `signoff sim` output folder. The figures are
the simulators' own, so they leave out the time of signoff itself, of the
post scripts and of the layout checks.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)")
PYTHON = re.compile(r"^python_cpu_s = ([0-9.]+)", re.MULTILINE)


def bench_of(path, root):
    """Bench and run of a log below ROOT/.../spec/BENCH/RUN/."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        return None
    index = parts.index("spec")
    if len(parts) < index + 4:
        return None
    return parts[index + 1], "/".join(parts[: index]) + ":" + parts[index + 2]


def collect(root):
    """CPU seconds and run count of each bench."""
    root = Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"no run folder at {root}")
    runs = defaultdict(float)
    for path in sorted(root.rglob("*.log")):
        found = bench_of(path, root)
        if found is None:
            continue
        text = path.read_text(errors="replace")
        times = [float(value) for value in ANALYSIS.findall(text)]
        if path.name != "command.log" and times:
            # A deck's own log holds its analysis time once; the command's log repeats each deck's
            times = times[-1:]
        if path.name == "command.log":
            decks = [p for p in path.parent.glob("*.log") if p.name != "command.log"]
            times = [] if decks else times
            times += [float(value) for value in PYTHON.findall(text)]
        if times:
            runs[found] += sum(times)
    table = defaultdict(lambda: [0, 0.0])
    for (bench, _), seconds in runs.items():
        table[bench][0] += 1
        table[bench][1] += seconds
    if not table:
        raise ValueError(f"no bench log with an analysis time below {root}")
    return dict(table)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.cpu")
    parser.add_argument("root", help="output folder of signoff run or signoff sim, e.g. build/signoff/thimod")
    arguments = parser.parse_args(argv)
    try:
        table = collect(arguments.root)
    except (FileNotFoundError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':24s} {'runs':>5s} {'cpu_s':>9s}")
    for bench, (count, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        print(f"{bench:24s} {count:5d} {seconds:9.0f}")
        total += seconds
    print(f"total_cpu_min = {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
