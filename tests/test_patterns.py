"""Carrier pattern tests"""

import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from thimod import model, patterns
from thimod.model import Start


def surviving_runs(found):
    return {p.runs for p in found if p.survives and p.tried}


# Enumeration

@pytest.mark.parametrize("period, count", [(2, 1), (4, 1), (6, 3), (8, 8), (10, 25), (12, 75), (14, 245)])
def test_balanced_patterns_are_counted_once_each(period, count):
    print(f"balanced patterns of {period} clocks")
    found = patterns.balanced_patterns(period)
    assert len(found) == count
    assert np.all(found.sum(axis=1) == 0)
    codes = {tuple(row) for row in found}
    for row in found:
        for shift in range(1, period):
            rotated = tuple(np.roll(row, shift))
            assert rotated == tuple(row) or rotated not in codes


def test_run_lengths_start_at_a_rising_edge():
    assert patterns.run_lengths_periodic((-1, 1, 1, 1, -1, -1)) == (3, 3)
    assert patterns.run_lengths_periodic((1, -1, -1, 1, 1, 1, -1, -1, -1, -1, 1, 1)) == (3, 4, 3, 2)


# Pure integrator, whose patterns follow the rule of the zero crossing

@pytest.mark.parametrize("delay, expected", [(0.2, {(3, 3), (4, 4)}), (0.35, {(3, 3), (4, 4)}), (0.7, {(4, 4), (5, 5)})])
def test_pure_integrator_patterns(delay, expected):
    print(f"pure integrator, DAC {delay} clock after the edge")
    found = patterns.analyse(model.ideal_blocks(delay=delay, outer=False), max_period=16, noise=False, progress=print)
    assert surviving_runs(found) == expected
    if delay > 0.5:
        # The toggling pattern holds too, and its DAC steps past mid-clock leave no point to start the model from.
        toggling = [p for p in found if p.runs == (1, 1)]
        assert len(toggling) == 1 and not toggling[0].tried and toggling[0].survives
    low, high, surviving, outside = patterns.summary(found)
    carriers = {100 / (2 * runs[0]) for runs in expected} | ({50.0} if delay > 0.5 else set())
    assert (low / 1e6, high / 1e6) == pytest.approx((min(carriers), max(carriers)))
    assert outside == sum(1 for c in carriers if not 10.5 <= c <= 16.0)


def test_margin_is_the_offset_that_the_pattern_tolerates():
    blocks = model.ideal_blocks(delay=0.2, outer=False)
    rows = patterns.balanced_patterns(6)
    loop, states, _, margin, _ = patterns.orbits(blocks, rows)
    row = int(np.argmax(margin))
    assert patterns.run_lengths_periodic(rows[row]) == (3, 3)
    start = patterns.mid_clock_start(blocks, loop, states[row], rows[row])
    shifts = [sign * share * margin[row] for share in (0.9, 1.1) for sign in (1, -1)]
    run = model.simulate(blocks, 400, np.zeros(4), starts=[replace(start, y2=start.y2 + shift) for shift in shifts])
    held = [patterns.follows(bits[50:], rows[row]) for bits in run.bits]
    assert held[0] == held[1] == 1.0
    assert held[2] < 1.0 and held[3] < 1.0


def test_hysteresis_delays_the_decision_and_ends_the_short_pattern():
    print("pure integrator, DAC 0.3 clock after the edge, with and without 100 mV of hysteresis")
    plain = patterns.analyse(model.ideal_blocks(delay=0.3, outer=False), max_period=12, noise=False, progress=print)
    delayed = patterns.analyse(model.ideal_blocks(delay=0.3, outer=False, hysteresis_v=0.1), max_period=12, noise=False,
                               progress=print)
    assert (3, 3) in surviving_runs(plain)
    assert (3, 3) not in surviving_runs(delayed)
    assert (4, 4) in surviving_runs(delayed)


def test_noise_breaks_a_pattern_with_a_thin_margin():
    # Without noise both the 3- and 4-clock patterns hold. A noise far above
    # their margins leaves neither in place.
    blocks = model.ideal_blocks(delay=0.2, outer=False)
    loud = replace(blocks, noise2_v2_hz=(20e-6) ** 2)
    found = patterns.analyse(loud, max_period=8, noise=True, progress=print)
    assert {p.runs for p in found} == {(3, 3), (4, 4)}
    assert all(p.stable for p in found)
    assert not any(p.survives_noise for p in found)
    low, high, surviving, outside = patterns.summary(found)
    reached = [c for p in found for c in p.reached_hz]
    scanned = [c for p in found for c in p.scanned_hz]
    assert len(reached) == 2 * patterns.NOISE_SEEDS
    assert len(scanned) == 2 * patterns.SCAN_POINTS
    assert (surviving, outside) == (0, 0)
    # every run from an orbit counts, the noiseless ones across the margins too
    assert (low, high) == (min(reached + scanned), max(reached + scanned))


# Refusals

def test_blocks_without_noise_cannot_be_tried_against_it():
    with pytest.raises(model.ModelError, match="no noise"):
        patterns.analyse(model.ideal_blocks(), max_period=6, noise=True, progress=print)


def test_too_long_a_period_is_refused():
    with pytest.raises(model.ModelError, match="cannot be enumerated"):
        patterns.analyse(model.ideal_blocks(), max_period=40, noise=False, progress=print)


@pytest.mark.parametrize("content, message", [
    (None, "no blocks"),
    ("{not json", "not JSON"),
    (json.dumps({"start": {}}), "holds no blocks"),
    (json.dumps({"blocks": {"vdd": 1.8, "c_input": 0.05, "c_outer": 0.05, "c_second": 0.2}}), "c_inner is missing"),
    (json.dumps({"blocks": {"vdd": 1.8, "c_input": 0.05, "c_outer": 0.05, "c_second": 0.2, "c_inner": "fast"}}), "not a number"),
])
def test_missing_or_garbled_blocks_are_refused(tmp_path, content, message):
    path = tmp_path / "blocks.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(model.ModelError, match=message):
        model.read_blocks(path)


def test_pattern_command_refuses_garbled_blocks_and_prints_nothing(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps({"blocks": {"vdd": 1.8, "c_input": 0.05, "c_outer": 0.05, "c_second": 0.2, "c_inner": -0.1}}))
    assert model.main(["patterns", "--blocks", str(path), "--output", str(tmp_path / "table.csv")]) == 1
    captured = capsys.readouterr()
    assert "c_inner must be positive" in captured.err
    assert "pattern_carrier" not in captured.out
    assert not (tmp_path / "table.csv").exists()


@pytest.mark.parametrize("arguments, message", [(["--vdd", "0"], "supply must be positive"),
                                               (["--noise-nv", "-20"], "must not be negative")])
def test_ideal_loop_refuses_bad_settings(capsys, arguments, message):
    assert model.main(["ideal"] + arguments) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "=" not in captured.out


# The loop with its outer path and the op-amps' output shapes and DC error

CASES = Path(__file__).resolve().parent / "cases"


def transistor_blocks(corner):
    return model.read_blocks(CASES / f"model_blocks_{corner}.json")


def test_a_pattern_that_the_full_loop_holds_reads_stable():
    print("blocks from the model bench at tt (sign-off run of commit 3742a25), patterns of up to 16 clocks")
    found = {p.runs: p for p in patterns.analyse(transistor_blocks("tt"), max_period=16, noise=True, progress=print)}
    held = found[(3, 4, 5, 4)]
    assert held.stable and held.survives_noise and held.survives
    # the pure 5-clock pattern is consistent there, but every run from its orbit leaves it
    broken = found[(5, 5)]
    assert broken.tried and not broken.stable
    assert all(abs(carrier - broken.carrier_hz) > patterns.HOLD_TOLERANCE * broken.carrier_hz for carrier in broken.scanned_hz)


def test_a_start_that_reaches_a_pattern_outside_the_window_sets_the_figure():
    print("blocks from the model bench at fast; a start that dwells on 5-clock runs from clock 900 to 1500 without noise")
    blocks = transistor_blocks("fast")
    dwelling = Start(y1=0.17176516261128494, y2=-0.1995799185209297, dout=1, decision=1)
    rows = patterns.sweep(blocks, starts=1, clocks=1500, window=600, extra=[dwelling], corner="fast")
    assert [row["corner"] for row in rows] == ["fast with noise"] * 3 + ["fast noiseless"] * 3
    assert rows[-1]["carrier_mhz"] == "10.0000" and rows[-1]["run_lengths"] == "5:119"
    found = patterns.analyse(blocks, max_period=10, noise=False, progress=print)
    swept = [float(row["carrier_mhz"]) * 1e6 for row in rows]
    low, high, _, _ = patterns.summary(found, swept)
    assert low == pytest.approx(10.0e6)
    assert low < patterns.WINDOW_HZ[0]


def test_a_window_holds_a_pattern_by_its_carrier_and_its_runs():
    pattern = (1, 1, 1, -1, -1, -1, -1, 1, 1, 1, 1, 1, -1, -1, -1, -1)
    steady = np.resize(pattern, 400)
    assert patterns.holds(steady, pattern, 100e6)
    # the same carrier from runs of 4 only is another pattern
    assert not patterns.holds(np.resize((1, 1, 1, 1, -1, -1, -1, -1), 400), pattern, 100e6)
    # a loop that stopped has no carrier and holds nothing
    assert not patterns.holds(np.ones(400), pattern, 100e6)


def test_the_worst_start_decks_hold_the_sweeps_lowest_and_highest_starts_at_fast():
    print("the model bench's start sweep on the fast blocks of the sign-off run, against benches/idle_worst*.sp")
    blocks = transistor_blocks("fast")
    rows = patterns.sweep(blocks, corner="fast")
    carriers = [float(row["carrier_mhz"]) if row["carrier_mhz"] else 0.0 for row in rows]
    for name, chosen in (("idle_worst.sp", rows[int(np.argmin(carriers))]), ("idle_worst_high.sp", rows[int(np.argmax(carriers))])):
        deck = (Path(__file__).resolve().parent.parent / "benches" / name).read_text()
        wanted = (f".param y1_start={float(chosen['y1_start_v']):g} y2_start={float(chosen['y2_start_v']):g} "
                  f"dout_start={chosen['dout_start']} decision_start={chosen['decision_start']}")
        assert wanted in deck, name
        assert f"start {chosen['start']}," in deck, name


# Pure runs with the outer loop

@pytest.mark.parametrize("rc", [0.745, 1.0, 1.315])
@pytest.mark.parametrize("delay", [0.05, 0.2, 0.35, 0.6, 0.8])
@pytest.mark.parametrize("second", [0.5, 1.0, 1.5])
def test_pure_runs_follow_the_crossing_rule(rc, delay, second):
    blocks = model.ideal_blocks(rc=rc, delay=delay)
    blocks = replace(blocks, c_second=blocks.c_second * second)
    for length in (3, 4, 5):
        place = patterns.pure_run_rule(blocks, length, delay)
        if min(abs(place - 1), abs(place - 2)) < 0.05:
            continue
        assert (patterns.pure_run_margin(blocks, length) > 0) == (1 <= place < 2), (length, place)


@pytest.mark.parametrize("corner", ["ideal", "fast", "tt"])
def test_no_setting_keeps_pure_4_clock_runs_alone(corner):
    print(f"c3, c2, DAC delay and hysteresis over a grid, {corner} blocks")
    base = model.ideal_blocks() if corner == "ideal" else transistor_blocks(corner)
    alone = []
    for inner in (0.7, 1.0, 1.5, 2.5):
        for second in (0.4, 0.7, 1.0, 1.4):
            for added in (0.0, 0.1, 0.2, 0.3, 0.4, 0.6):
                for hysteresis in (0.0, 0.003):
                    edges = {name: getattr(base, name) + added for name in ("outer_rise", "outer_fall", "inner_rise", "inner_fall")}
                    blocks = replace(base, c_inner=base.c_inner * inner, c_second=base.c_second * second,
                                     hysteresis=base.hysteresis + hysteresis, **edges)
                    margins = {length: patterns.pure_run_margin(blocks, length) for length in (3, 4, 5)}
                    if margins[4] > 0 and margins[3] <= 0 and margins[5] <= 0:
                        alone.append((inner, second, added, hysteresis))
    assert alone == []


def test_a_pure_run_longer_than_half_the_longest_period_is_refused():
    with pytest.raises(model.ModelError, match="outside"):
        patterns.pure_run_margin(model.ideal_blocks(), 13)
