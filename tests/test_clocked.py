"""Clocked loop tests"""

import math

import numpy as np
import pytest

from thimod import clocked


def self_consistent(dac_delay, longest=8):
    """Run lengths N >= 2 whose zero crossing, dac_delay + N/2 clocks after the
    switching edge, falls after edge N - 2 and by edge N - 1."""
    return {n for n in range(2, longest) if n - 2 < dac_delay + n / 2 <= n - 1}


def random_starts(count, seed):
    rng = np.random.default_rng(seed)
    for _ in range(count):
        y2 = rng.choice([-1, 1]) * rng.uniform(0.15, 0.5)
        yield clocked.Start(0.0, float(y2), int(rng.choice([1, -1])), int(rng.choice([1, -1])))


@pytest.mark.parametrize("dac_delay", [0.05, 0.2, 0.45, 0.55, 0.8])
def test_pure_integrator_keeps_to_self_consistent_patterns(dac_delay):
    print(f"pure integrator, DAC {dac_delay} clock after the edge")
    allowed = self_consistent(dac_delay)
    assert len(allowed) == 2
    if dac_delay > 0.5:
        # Above half a clock the toggling pattern at fs/2 is also a fixed point.
        allowed |= {1}
    found = set()
    for start in random_starts(40, seed=3):
        runs = clocked.simulate(clocked.Loop(rin=math.inf, dac_delay=dac_delay), start).runs
        assert len(set(runs)) == 1, f"start {start} gave mixed runs {sorted(set(runs))}"
        found |= set(runs)
    assert found <= allowed
    assert found & self_consistent(dac_delay)


def test_rule_gives_three_and_four_below_half_a_clock():
    assert self_consistent(0.04) == {3, 4}
    assert self_consistent(0.6) == {4, 5}


# y2 swings as 1/C2, so the second start is -0.1 V of the 1.4 pF loop scaled to 2.0 pF
@pytest.mark.parametrize("y2_start, run, carrier_mhz", [(0.0, 3, 100 / 6), (-0.07, 4, 12.5)])
def test_known_pattern_gives_known_carrier(y2_start, run, carrier_mhz):
    print(f"pure integrator from y2 = {y2_start} V")
    result = clocked.simulate(clocked.Loop(rin=math.inf, dac_delay=0.2), clocked.Start(0.0, y2_start, 1, 1))
    assert set(result.runs) == {run}
    assert result.carrier_hz / 1e6 == pytest.approx(carrier_mhz, rel=1e-9)


def test_step_is_exact():
    c1, c2, c3 = clocked.Loop().coefficients()
    whole = clocked.step(0.1, -0.2, 1, 0.0, 1.0, c1, c2, c3)
    parts = (0.1, -0.2)
    for _ in range(10):
        parts = clocked.step(*parts, 1, 0.0, 0.1, c1, c2, c3)
    assert whole == pytest.approx(parts, abs=1e-12)


def test_outer_loop_lengthens_runs():
    print("nominal loop against a pure integrator, DAC 0.3 clock after the edge")
    pure = clocked.simulate(clocked.Loop(rin=math.inf, dac_delay=0.3), clocked.Start(0.0, -0.3, 1, 1))
    loop = clocked.simulate(clocked.Loop(dac_delay=0.3), clocked.Start(0.0, -0.3, 1, 1))
    assert np.mean(loop.runs) > np.mean(pure.runs)


def test_hysteresis_delays_the_decision():
    print("pure integrator with and without 300 mV of hysteresis")
    plain = clocked.simulate(clocked.Loop(rin=math.inf, dac_delay=0.05), clocked.Start(0.0, 0.0, 1, 1))
    held = clocked.simulate(clocked.Loop(rin=math.inf, dac_delay=0.05, hysteresis_v=0.3), clocked.Start(0.0, 0.0, 1, 1))
    assert np.mean(held.runs) > np.mean(plain.runs)


def test_main_prints_carrier(capsys):
    assert clocked.main(["--rc", "1.0", "--dac-delay", "0.2", "--y1", "-0.1"]) == 0
    assert "carrier_mhz = " in capsys.readouterr().out


@pytest.mark.parametrize("argv, message", [(["--dac-delay", "abc"], "--dac-delay: 'abc' is not a number"),
                                           (["--dout", "maybe"], "not a logic level"),
                                           (["--rc", "nan"], "not finite")])
def test_garbled_argument_fails(capsys, argv, message):
    with pytest.raises(SystemExit) as stop:
        clocked.main(argv)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("argv, message", [(["--dac-delay", "1.5"], "DAC delay must lie in 0 to 1"),
                                           (["--rc", "-1"], "rc must be positive"),
                                           (["--clocks", "50"], "window of clocks 100 to 50 is empty")])
def test_impossible_setting_fails(capsys, argv, message):
    assert clocked.main(argv) == 1
    assert message in capsys.readouterr().err


def test_input_sequence_matches_constant():
    print("constant input given as a scalar and as one value a clock")
    scalar = clocked.simulate(clocked.Loop(), clocked.Start(), 600, 100, 0.3)
    sequence = clocked.simulate(clocked.Loop(), clocked.Start(), 600, 100, np.full(600, 0.3))
    assert np.array_equal(scalar.bits, sequence.bits)


def test_input_sequence_follows_a_step():
    print("input stepping from -0.4 to +0.4 halfway through the run")
    u = np.where(np.arange(4000) < 2000, -0.4, 0.4)
    bits = clocked.simulate(clocked.Loop(), clocked.Start(), 4000, 100, u).bits
    assert np.mean(bits[500:2000]) == pytest.approx(-0.4, abs=0.02)
    assert np.mean(bits[2500:]) == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("u, message", [(np.zeros(399), "holds 399 values"),
                                        (np.zeros((2, 200)), "holds 400 values"),
                                        (np.append(np.zeros(399), np.nan), "not finite")])
def test_bad_input_sequence_fails(u, message):
    with pytest.raises(clocked.LoopError, match=message):
        clocked.simulate(clocked.Loop(), clocked.Start(), 400, 100, u)
