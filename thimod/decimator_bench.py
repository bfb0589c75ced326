"""Decimator logic bench"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/thimod_decimator.sv"
BENCHES = ROOT / "tests/decimator"
CASES = ROOT / "tests/cases"
CASE_NAMES = ("decimator_sine_m3dbfs", "decimator_sine_0dbfs", "decimator_dc_positive", "decimator_dc_negative",
              "decimator_ones", "decimator_zeros", "decimator_random")
RESET_CASE = "decimator_sine_m3dbfs"
TIMEOUT_S = 300

CASE_LINE = re.compile(r"case (\S+): (\d+) bits, (\d+) words to compare")
MISMATCH_LINE = re.compile(r"mismatch (\S+) word (\d+): data (\S+) expected (-?\d+)")
FAILURE_LINE = re.compile(r"failure (\S+): .+")
RESULT_LINE = re.compile(r"result (\S+): words = (\d+) failures = (\d+)")
RESET_PROGRESS_LINE = re.compile(r"reset test: .+")
RESET_RESULT_LINE = re.compile(r"result reset: words = (\d+) failures = (\d+) unknown = (\d+) samples = (\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[a-z]+\)")


class BenchError(RuntimeError):
    """A tool, file or result that the bench needs is missing or unreadable."""


@dataclass(frozen=True)
class Outcome:
    words: int
    failures: int
    unknown: int = 0


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, what):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran longer than {TIMEOUT_S} s") from None
    return done


def lint_findings(text):
    """Verilator's warnings and errors, one a finding."""
    return [line for line in text.splitlines() if line.startswith(("%Warning", "%Error"))]


def lint(rtl):
    done = run([tool("verilator"), "--lint-only", "-Wall", str(rtl)], "Verilator lint")
    findings = lint_findings(done.stdout + done.stderr)
    if done.returncode != 0 or findings:
        for line in findings:
            print(line)
        raise BenchError(f"Verilator lint of {rtl} is not clean ({len(findings)} findings, exit {done.returncode})")


def compile_bench(top, output):
    command = [tool("iverilog"), "-g2012", "-I", str(BENCHES), "-o", str(output), str(BENCHES / f"{top}.sv"), str(RTL)]
    done = run(command, f"Icarus compile of {top}")
    if done.returncode != 0:
        print(done.stdout + done.stderr, end="")
        raise BenchError(f"Icarus could not compile {top} (exit {done.returncode})")
    return output


def simulate(image, plusargs, what):
    done = run([tool("vvp"), "-n", str(image), *plusargs], what)
    if done.returncode != 0 or done.stderr.strip():
        print(done.stdout + done.stderr, end="")
        raise BenchError(f"{what} ended with exit {done.returncode}")
    return done.stdout


def echo_failures(text, shown=10):
    """Print the first few mismatch and failure lines of a run."""
    lines = [line for line in text.splitlines() if MISMATCH_LINE.fullmatch(line) or FAILURE_LINE.fullmatch(line)]
    for line in lines[:shown]:
        print(f"  {line}")
    if len(lines) > shown:
        print(f"  ... {len(lines) - shown} more")


def error_line(line):
    if line.startswith("error:"):
        raise BenchError(f"testbench: {line[6:].strip()}")


def parse_case(text, name):
    """Words compared and failures from one run of the testbench."""
    announced = None
    outcome = None
    for line in text.splitlines():
        line = line.strip()
        error_line(line)
        if not line or FINISH_LINE.fullmatch(line) or MISMATCH_LINE.fullmatch(line) or FAILURE_LINE.fullmatch(line):
            continue
        if found := CASE_LINE.fullmatch(line):
            announced = int(found.group(3))
        elif found := RESULT_LINE.fullmatch(line):
            if outcome is not None:
                raise BenchError(f"case {name}: two result lines")
            if found.group(1) != name:
                raise BenchError(f"case {name}: result line names {found.group(1)}")
            outcome = Outcome(int(found.group(2)), int(found.group(3)))
        else:
            raise BenchError(f"case {name}: unparsed line {line!r}")
    if announced is None or outcome is None:
        raise BenchError(f"case {name}: the testbench printed no {'case' if announced is None else 'result'} line")
    if announced == 0 or outcome.words == 0:
        raise BenchError(f"case {name}: no words compared")
    return outcome


def parse_reset(text):
    """Words, failures and unknown output bits from the reset test."""
    outcome = None
    for line in text.splitlines():
        line = line.strip()
        error_line(line)
        if found := RESET_RESULT_LINE.fullmatch(line):
            if outcome is not None:
                raise BenchError("reset test: two result lines")
            words, failures, unknown, samples = (int(group) for group in found.groups())
            if samples == 0:
                raise BenchError("reset test: no clock sampled")
            outcome = Outcome(words, failures, unknown)
        elif not (not line or FINISH_LINE.fullmatch(line) or MISMATCH_LINE.fullmatch(line)
                  or FAILURE_LINE.fullmatch(line) or RESET_PROGRESS_LINE.fullmatch(line)):
            raise BenchError(f"reset test: unparsed line {line!r}")
    if outcome is None:
        raise BenchError("reset test: the testbench printed no result line")
    if outcome.words == 0:
        raise BenchError("reset test: no words compared")
    return outcome


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/decimator")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def bench(cases=CASE_NAMES):
    paths = {name: CASES / f"{name}.txt" for name in (*cases, RESET_CASE)}
    for path in (RTL, *paths.values()):
        if not path.is_file():
            raise BenchError(f"no bitstream at {path}" if path.suffix == ".txt" else f"no {path}")
    folder = work_folder()

    print(f"linting {RTL} with Verilator -Wall")
    lint(RTL)
    print("lint clean")

    print("compiling the testbench and the reset test with Icarus")
    image = compile_bench("thimod_decimator_tb", folder / "thimod_decimator_tb.vvp")
    reset_image = compile_bench("thimod_decimator_reset_tb", folder / "thimod_decimator_reset_tb.vvp")

    failures = 0
    for name in cases:
        text = simulate(image, [f"+case={paths[name]}", f"+name={name}"], f"case {name}")
        outcome = parse_case(text, name)
        echo_failures(text)
        print(f"case {name}: {outcome.words} words, {outcome.failures} failures")
        failures += outcome.failures

    text = simulate(reset_image, [f"+case={paths[RESET_CASE]}"], "reset test")
    reset = parse_reset(text)
    echo_failures(text)
    print(f"reset test: {reset.words} words, {reset.failures} failures, {reset.unknown} unknown output bits")
    failures += reset.failures
    return failures, reset.unknown


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.decimator_bench",
                                     description="Lint the decimator and run its Icarus testbench and reset test")
    parser.add_argument("--case", action="append", choices=CASE_NAMES, help="run only this bitstream (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        failures, unknown = bench(tuple(arguments.case or CASE_NAMES))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
