"""Decimator through the OpenROAD flow"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/decimator/config.mk"
SDC = ROOT / "flow/decimator/constraint.sdc"
TIMING_SCRIPT = ROOT / "flow/decimator/final_timing.tcl"
RTL = ROOT / "rtl/thimod_decimator.sv"
WORK = ROOT / "build/decimator_flow"
PLATFORM = "sky130hd"
DESIGN = "thimod_decimator"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_100C_1v95.lib"
CORES = 2
FLOW_TIMEOUT_S = 3600
TIMING_TIMEOUT_S = 600

STAGE_LINE = re.compile(r"Running (\S+), stage (\S+)")
ELAPSED_LINE = re.compile(r"Elapsed time: (\S+)\[h:\]min:sec\..*")
SLACK_LINE = re.compile(r"slack (setup|hold) (slow|fast) (\S+)")
DRC_ENTRY = re.compile(r"\s*violation type:.*")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                 "detailedroute__antenna__violating__pins")


class FlowError(RuntimeError):
    """The flow, a report or a figure that the bench needs is missing or unreadable."""


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("results", "reports", "logs")}


def required(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on PATH")
    return path


def environment_folder(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is {value!r}, not a folder")
    return Path(value)


def kit_libraries():
    folder = environment_folder("PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    return required(folder / SLOW_LIB), required(folder / FAST_LIB)


def run_flow(flow_home, work, log_path):
    """Run the stock flow to the end, printing each stage as it starts and ends."""
    command = [tool("make"), "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work.resolve()}",
               f"THIMOD_ROOT={ROOT}", f"NUM_CORES={CORES}"]
    environment = dict(os.environ, NUM_CORES=str(CORES))
    start = time.monotonic()
    print(f"running the OpenROAD flow on {PLATFORM} with {CORES} threads (about 5 to 10 minutes), log in {log_path}",
          flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment, start_new_session=True)
        try:
            for line in process.stdout:
                log.write(line)
                if found := STAGE_LINE.match(line):
                    print(f"[{time.monotonic() - start:6.0f} s] stage {found.group(2)}", flush=True)
                elif found := ELAPSED_LINE.match(line):
                    print(f"[{time.monotonic() - start:6.0f} s]   done in {found.group(1)}", flush=True)
                if time.monotonic() - start > FLOW_TIMEOUT_S:
                    os.killpg(process.pid, 9)
                    raise FlowError(f"the flow ran longer than {FLOW_TIMEOUT_S} s")
        finally:
            code = process.wait()
    if code != 0:
        raise FlowError(f"the flow stopped with exit {code}; see {log_path}")
    wall = time.monotonic() - start
    print(f"flow finished in {wall:.0f} s", flush=True)
    return wall


def drc_count(report):
    """Violations listed in the detailed router's DRC report."""
    if not report.is_file():
        raise FlowError(f"no detailed-routing DRC report at {report}")
    text = report.read_text()
    count = sum(1 for line in text.splitlines() if DRC_ENTRY.fullmatch(line))
    if text.strip() and count == 0:
        raise FlowError(f"{report} is not empty but lists no violation")
    return count


def route_metrics(path):
    """Router DRC errors and antenna violations from the routing stage's metrics."""
    if not path.is_file():
        raise FlowError(f"no routing metrics at {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    values = {}
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path} has no count {key} (found {value!r})")
        values[key] = value
    return values


def violations(reports, logs):
    listed = drc_count(reports / "5_route_drc.rpt")
    metrics = route_metrics(logs / "5_2_route.json")
    if metrics["detailedroute__route__drc_errors"] != listed:
        raise FlowError(f"the DRC report lists {listed} violations, the routing metrics "
                        f"{metrics['detailedroute__route__drc_errors']}")
    antenna = metrics["detailedroute__antenna__violating__nets"] + metrics["detailedroute__antenna__violating__pins"]
    print(f"detailed-routing DRC violations: {listed}, antenna violations (nets and pins): {antenna}")
    return listed + antenna


def parse_slacks(text):
    """Setup and hold slack at both corners from the timing script's output."""
    slacks = {}
    for line in text.splitlines():
        if found := SLACK_LINE.fullmatch(line.strip()):
            key = (found.group(1), found.group(2))
            if key in slacks:
                raise FlowError(f"two {key[0]} slacks at the {key[1]} corner")
            try:
                value = float(found.group(3))
            except ValueError:
                raise FlowError(f"unreadable slack {found.group(3)!r}") from None
            if not math.isfinite(value) or abs(value) > 1e3:
                raise FlowError(f"{key[0]} slack at the {key[1]} corner is {value}, so no path was timed")
            slacks[key] = value
    missing = [f"{check} at {corner}" for check in ("setup", "hold") for corner in ("slow", "fast")
               if (check, corner) not in slacks]
    if missing:
        raise FlowError("the timing script printed no slack for " + ", ".join(missing))
    return slacks


def final_timing(results, libraries, log_path):
    required(results / "6_final.odb")
    required(results / "6_final.spef")
    environment = dict(os.environ, DECIMATOR_RESULTS=str(results), DECIMATOR_SLOW_LIB=str(libraries[0]),
                       DECIMATOR_FAST_LIB=str(libraries[1]), DECIMATOR_SDC=str(SDC))
    command = [tool("openroad"), "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(TIMING_SCRIPT)]
    print("timing the routed design at the slow and fast corners with the extracted parasitics", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=TIMING_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the timing script ran longer than {TIMING_TIMEOUT_S} s") from None
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout + done.stderr:
        raise FlowError(f"the timing script failed (exit {done.returncode}); see {log_path}")
    slacks = parse_slacks(done.stdout)
    for (check, corner), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns")
    return slacks


def design_size(logs):
    """Standard cells and their area after the flow, for the log."""
    path = logs / "6_report.json"
    try:
        metrics = json.loads(required(path).read_text())
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
        die = metrics["finish__design__die__area"]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path} does not give the design size: {error}") from None
    print(f"routed design: {cells} cells with taps, fill left out, {area:.0f} um^2 of cells on a {die:.0f} um^2 die")


def flow(work=WORK):
    work = work.resolve()
    if not work.is_relative_to(ROOT / "build") or work == ROOT / "build":
        raise FlowError(f"the work folder {work} must lie inside {ROOT / 'build'}")
    flow_home = environment_folder("FLOW_HOME")
    libraries = kit_libraries()
    for path in (CONFIG, SDC, TIMING_SCRIPT, RTL):
        required(path)
    tool("openroad")
    tool("yosys")

    # Start from an empty work folder, so no earlier result is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    wall = run_flow(flow_home, work, work / "flow.log")

    paths = folders(work)
    design_size(paths["logs"])
    count = violations(paths["reports"], paths["logs"])
    slacks = final_timing(paths["results"], libraries, work / "final_timing.log")
    return slacks, count, wall


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.decimator_flow",
                                     description="Place and route the decimator and time it at the slow and fast corners")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the flow's output, under build/")
    arguments = parser.parse_args(argv)
    try:
        slacks, count, _ = flow(arguments.work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in ('slow', 'fast')):.4f}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
