"""Comparator offset deck tests"""

import re
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_offset.sp"


def control_lines():
    text = DECK.read_text()
    block = text[text.index(".control"):text.index(".endc")]
    return [line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]


def deck_parameters():
    found = re.search(r"^\.param window=(\S+) steps=(\d+) lead=(\S+) check_level=(\d+)u$", DECK.read_text(), re.MULTILINE)
    assert found, "the deck has no .param line with window, steps, lead and check_level"
    return float(found.group(1)), int(found.group(2)), float(found.group(3)), float(found.group(4)) * 1e-6


def test_deck_prints_the_figures_that_the_model_reads():
    printed = " ".join(line for line in control_lines() if line.startswith("print "))
    for name in ("comparator_offset_mv", "comparator_hysteresis_mv", "resolution_mv"):
        assert name in printed, name


def test_one_transient_with_klu_on_one_thread_its_step_and_tolerance_capped():
    lines = control_lines()
    transients = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    assert len(transients) == 1
    assert lines.index("set num_threads=1") < lines.index("option klu") < transients[0]
    assert lines.index("option reltol=1e-4") < transients[0]
    assert lines[transients[0]] == "tran 1n $&stop 0 0.1n"


def test_control_block_uses_the_decks_window_and_steps():
    window, steps, _, _ = deck_parameters()
    lines = control_lines()
    assert f"let steps = {steps}" in lines
    assert f"let resolution_mv = {window * 1e3:g}/2^steps" in lines
    assert f"let reach = {window:g} - 1.5*resolution_mv*1e-3" in lines


def register(threshold, window, steps):
    """The register's arithmetic: from 0, each step moves it by window/2^k against the decision"""
    value = 0.0
    for k in range(1, steps + 1):
        above = value > threshold
        value += -window / 2 ** k if above else window / 2 ** k
    return value


def test_registers_resolve_to_twenty_microvolts_over_four_sigma_of_offset():
    window, steps, lead, check = deck_parameters()
    resolution = window / 2 ** steps
    assert resolution <= 20e-6
    # sampled offsets: 18 mV at one sigma (mismatch records), so reach at least 72 mV
    reach = window - 1.5 * resolution
    assert reach >= 0.072
    for threshold in (-0.0712, -0.040765, -1e-5, 0.0, 3.3e-6, 0.004155, 0.0655):
        assert abs(register(threshold, window, steps) - threshold) <= resolution * (1 + 1e-9)
    # a threshold beyond the window leaves the register where the deck stops
    assert abs(register(0.2, window, steps)) > reach
    # each lead holds the comparator 20 mV beyond the register, above the hysteresis seen
    assert lead >= 0.02
    # the checks confirm each threshold within 0.1 mV, beyond the register's resolution
    # and the few tens of microvolts over which a decision repeats
    assert 4 * resolution < check <= 100e-6


def test_deck_stays_within_two_hundred_clocks():
    _, steps, _, _ = deck_parameters()
    clocks = (steps + 3) * 8
    print(f"{clocks} clocks")
    assert clocks <= 200


def test_a_register_at_its_limit_or_a_wrong_check_stops_the_deck():
    lines = control_lines()
    stops = [k for k, line in enumerate(lines) if line == "quit 1"]
    assert len(stops) == 2
    assert all("no offset figure" in lines[k - 1] for k in stops)
