"""Comparator offset deck tests"""

import re
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_offset.sp"


def control_lines():
    text = DECK.read_text()
    block = text[text.index(".control"):text.index(".endc")]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


def test_deck_prints_the_figures_that_the_model_reads():
    printed = " ".join(line for line in control_lines() if line.startswith("print "))
    for name in ("comparator_offset_mv", "comparator_hysteresis_mv", "comparator_coarse_offset_mv", "comparator_coarse_hysteresis_mv"):
        assert name in printed, name


def test_every_transient_runs_with_klu_on_one_thread():
    lines = control_lines()
    transients = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert lines.index("set num_threads=1") < lines.index("option klu") < transients[0]
    print(f"{len(transients)} transient commands")
    assert len(transients) == 2


def test_trials_cap_their_time_step_and_tolerance():
    lines = control_lines()
    trial = [k for k, line in enumerate(lines) if line.startswith("tran ") and "trials_to" in line]
    assert [lines[k] for k in trial] == ["tran 1n $&trials_to 0 0.1n"]
    assert lines[trial[0] - 1] == "option reltol=1e-4"


def test_deck_stays_within_three_thousand_clocks():
    text = DECK.read_text()
    coarse = re.search(r"coarse_clocks=(\d+) start_clocks=(\d+)", text)
    stages = re.search(r"^foreach spacing (.+)$", text, re.MULTILINE).group(1).split()
    trials = int(re.search(r"let trials = (\d+)", text).group(1))
    settle = int(re.search(r"let settle = (\d+)", text).group(1))
    clocks = 2 * int(coarse.group(1)) + int(coarse.group(2)) + len(stages) * 8 * (settle + trials + 1)
    print(f"{clocks} clocks")
    assert clocks <= 3000


def test_a_threshold_outside_its_window_stops_the_deck():
    lines = control_lines()
    stops = [k for k, line in enumerate(lines) if line == "quit 1"]
    assert len(stops) == 2
    assert all("no offset figure" in lines[k - 1] for k in stops)
