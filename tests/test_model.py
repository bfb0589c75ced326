"""Loop model tests"""

import json
import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from thimod import clocked, measure, model


def self_consistent(delay, longest=8):
    """Run lengths N whose zero crossing, delay + N/2 clocks after the switching edge, falls after edge N - 2 and by edge N - 1."""
    return {n for n in range(2, longest) if n - 2 < delay + n / 2 <= n - 1}


def random_starts(count, seed):
    generator = np.random.default_rng(seed)
    for _ in range(count):
        y2 = generator.choice([-1, 1]) * generator.uniform(0.08, 0.28)
        yield model.Start(0.0, float(y2), int(generator.choice([1, -1])), int(generator.choice([1, -1])))


# Ideal loop

@pytest.mark.parametrize("delay", [0.05, 0.2, 0.45, 0.55, 0.8])
def test_pure_integrator_keeps_to_self_consistent_patterns(delay):
    print(f"pure integrator, DAC {delay} clock after the edge")
    allowed = self_consistent(delay)
    assert allowed == ({3, 4} if delay < 0.5 else {4, 5})
    if delay > 0.5:
        # Above half a clock the toggling pattern at fs/2 is also a fixed point.
        allowed |= {1}
    blocks = model.ideal_blocks(delay=delay, outer=False)
    found = set()
    for start in random_starts(30, seed=3):
        bits = model.simulate(blocks, 400, starts=[start]).bits[0, 100:]
        runs = model.run_lengths(bits)
        assert len(set(runs)) == 1, f"start {start} gave mixed runs {sorted(set(runs))}"
        found |= set(runs)
    assert found <= allowed
    assert found & self_consistent(delay)


# y2 swings as 1/C2, so the second start is -0.1 V of the 1.4 pF loop scaled to 2.0 pF
@pytest.mark.parametrize("y2_start, run, carrier_mhz", [(0.0, 3, 100 / 6), (-0.07, 4, 12.5)])
def test_known_pattern_gives_known_carrier(y2_start, run, carrier_mhz):
    blocks = model.ideal_blocks(delay=0.2, outer=False)
    bits = model.simulate(blocks, 401, starts=[model.Start(0.0, y2_start / 1.8, 1, 1)]).bits[0, 100:400]
    assert set(model.run_lengths(bits)) == {run}
    assert measure.carrier_hz(bits) / 1e6 == pytest.approx(carrier_mhz, rel=1e-9)


def test_ideal_loop_matches_the_clocked_loop_bit_for_bit():
    blocks = model.ideal_blocks(delay=0.3)
    loop = clocked.Loop(c1=model.NOMINAL["c1"], r2=model.NOMINAL["r2"], dac_delay=0.3)
    for y1, y2 in ((0.0, 0.0), (-0.1, 0.05), (0.2, -0.3)):
        expected = clocked.simulate(loop, clocked.Start(y1, y2, 1, -1), clocks=400).bits
        found = model.simulate(blocks, 400, starts=[model.Start(y1 / 1.8, y2 / 1.8, 1, -1)]).bits[0]
        assert np.array_equal(found, expected)


def test_rc_scale_moves_the_coefficients_inversely():
    assert model.ideal_blocks(rc=2.0).c_inner == pytest.approx(model.ideal_blocks(rc=1.0).c_inner / 2, rel=1e-12)
    # r = Rd2 / (2 pi Rin C1 R2) with Rin 50 k, C1 3 pF, R2 21.3 k and Rd2 47.8 k
    assert model.ideal_blocks(rc=1.0).r_hz() / 1e6 == pytest.approx(2.381, abs=0.001)


def test_noise_lowers_the_sndr_by_its_budget():
    blocks = model.ideal_blocks(delay=0.04)
    quiet = model.sweep(blocks, (-3.0,), record=8192, noise=False)[0]["sndr_db"]

    # Size the input noise 6 dB above the quantization noise at -3 dBFS
    target = quiet - 6.0
    power = model.sine_power(-3.0) / 10 ** (target / 10)
    noisy_blocks = replace(blocks, noise1_v2_hz=power / measure.BAND_HZ)
    assert model.thermal_snr_db(noisy_blocks, -3.0) == pytest.approx(target, abs=1e-9)
    assert model.thermal_snr_db(noisy_blocks) == pytest.approx(target + 3.0, abs=1e-9)
    found = model.sweep(noisy_blocks, (-3.0,), record=8192)
    predicted = model.combined_db(found[0]["sndr_db"], model.thermal_snr_db(noisy_blocks, -3.0))
    print(f"noiseless {found[0]['sndr_db']:.2f} dB, with noise {found[1]['sndr_db']:.2f} dB, predicted {predicted:.2f} dB")
    assert abs(found[1]["sndr_db"] - predicted) < 1.0


def test_jitter_estimate_follows_the_transitions():
    blocks = replace(model.ideal_blocks(), jitter_s=10e-12)
    one = model.jitter_snr_db(blocks, 0.1)
    assert model.jitter_snr_db(blocks, 0.4) == pytest.approx(one - 10 * math.log10(4), abs=1e-9)
    assert model.jitter_snr_db(replace(blocks, jitter_s=20e-12), 0.1) == pytest.approx(one - 20 * math.log10(2), abs=1e-9)
    assert model.jitter_snr_db(replace(blocks, jitter_s=0.0), 0.1) == math.inf


def test_combined_budget_adds_powers():
    assert model.combined_db(60.0, 60.0) == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-9)
    assert model.combined_db(60.0, math.inf) == pytest.approx(60.0)


def test_peak_takes_the_highest_sndr_in_either_order():
    low, high = {"sndr_db": 55.0, "dbfs": -6.0}, {"sndr_db": 61.0, "dbfs": -3.0}
    assert model.peak([low, high]) is high
    assert model.peak([high, low]) is high
    with pytest.raises(model.ModelError):
        model.peak([])


# Block figures

def nominal_figures():
    figures = asdict(model.ideal_blocks())
    figures.update(shape1=(54.0, 20.6, -1.5, -0.02), error1=((-1.0, -0.5, 0.0, 0.5, 1.0), (-0.004, -0.002, 0.0, 0.002, 0.004)))
    return json.loads(json.dumps(figures))


def test_block_figures_round_trip():
    blocks = model.Blocks.from_dict(nominal_figures())
    assert blocks.shape1 == (54.0, 20.6, -1.5, -0.02)
    assert blocks.error1[1][-1] == 0.004


@pytest.mark.parametrize("name, value, message", [
    ("c_inner", None, "missing"),
    ("c_inner", "fast", "not a number"),
    ("c_second", float("nan"), "not finite"),
    ("c_second", -1.0, "positive"),
    ("outer_rise", 1.2, "within the clock"),
    ("shape1", [1.0, -2.0, 0.0, 0.0], "stable"),
    ("error1", [[0.0, 1.0], [0.0, 0.1]], "five points"),
    ("gain", 3.0, "unknown"),
])
def test_missing_or_garbled_figure_fails(name, value, message):
    figures = nominal_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(model.ModelError, match=message):
        model.Blocks.from_dict(figures)


def test_shaped_loop_starts_at_its_outputs():
    blocks = model.Blocks.from_dict(nominal_figures())
    loop = model.Loop(blocks)
    state = loop.state(model.Start(0.3, -0.2, 1, 1))[: loop.states]
    assert state @ loop.out1 == pytest.approx(0.3, abs=1e-12)
    assert state @ loop.out2 == pytest.approx(-0.2, abs=1e-12)


def test_expm_of_a_rotation_and_a_decay():
    angle = 0.7
    rotation = model.expm(np.array([[0.0, -angle], [angle, 0.0]]))
    assert rotation == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]]), abs=1e-13)
    assert model.expm(np.array([[-30.0]]))[0, 0] == pytest.approx(math.exp(-30.0), rel=1e-10)


def test_shape_fit_recovers_known_poles_and_zeros():
    clock = 100e6
    frequency = np.logspace(5, 9, 120)
    s = 2j * np.pi * frequency / clock
    poles = np.array([-2 * np.pi * 50e6, -2 * np.pi * 280e6]) / clock
    zeros = np.array([2 * np.pi * 60e6, -2 * np.pi * 30e6]) / clock
    gain = np.prod(poles) / np.prod(zeros)
    shape = gain * (s - zeros[0]) * (s - zeros[1]) / ((s - poles[0]) * (s - poles[1]))
    fitted, misfit = model.fit_shape(frequency, shape, clock)
    found_poles, found_zeros = model.shape_roots(fitted, clock)
    assert misfit < 1e-6
    assert sorted(found_poles.real) == pytest.approx([-280.0, -50.0], rel=1e-6)
    assert sorted(found_zeros.real) == pytest.approx([-30.0, 60.0], rel=1e-6)


def test_shape_fit_refuses_an_unstable_response():
    clock = 100e6
    frequency = np.logspace(5, 9, 120)
    s = 2j * np.pi * frequency / clock
    pole = 2 * np.pi * 50e6 / clock
    with pytest.raises(model.ModelError, match="stable"):
        model.fit_shape(frequency, (-pole) / (s - pole) * 1.0 / (1 + s / 3.0), clock)


def test_error_table_gives_the_gain_and_refuses_a_wrong_sign():
    output = np.linspace(-1.5, 1.5, 31)
    table, gain = model.error_table(output, output / 300.0, 1.5, output)
    assert gain == pytest.approx(300.0, rel=1e-9)
    assert table[0][0] == pytest.approx(-1.0)
    with pytest.raises(model.ModelError, match="falls"):
        model.error_table(output, -output / 300.0, 1.5, output)


def test_error_table_drops_points_the_servo_did_not_hold():
    output = np.linspace(-1.5, 1.5, 31)
    target = output.copy()
    target[-3:] += 0.1
    table, _ = model.error_table(output, output / 300.0, 1.5, target)
    assert len(table[0]) == 28


def test_band_average_of_a_flat_and_a_sloped_density():
    frequency = np.linspace(1e3, 1e6, 200)
    assert model.band_average(frequency, np.full(200, 4e-15)) == pytest.approx(4e-15, rel=1e-12)
    assert model.band_average(frequency, frequency * 1e-20) == pytest.approx((1e3 + 5e5) / 2 * 1e-20, rel=1e-3)


# Idle run

def synthetic_idle(vdd=1.8, delay_rise=0.6e-9, delay_fall=0.8e-9, ramp=0.2e-9, run=4):
    """Clock pin, buffered clock 50 ps later, dout 0.25 ns after the pin and DAC ramps with known centres.

    Each edge of the sampled clock crosses half the supply half a step before its first high sample.
    """
    period = 10e-9
    step = 50e-12
    per_clock = int(round(period / step))
    time = np.arange(401 * per_clock) * step
    phase = np.arange(len(time)) % per_clock
    clock = np.where((phase >= 100) & (phase < 200), vdd, 0.0)
    buffered = np.where((phase >= 101) & (phase < 201), vdd, 0.0)
    dout = np.full_like(time, vdd)
    outer = np.full_like(time, -vdd)
    level = 1
    for k in range(400):
        new = 1 if (k // run) % 2 == 0 else -1
        if new == level:
            continue
        begin = k * per_clock + 100
        window = slice(begin, begin + per_clock)
        delay = delay_rise if new > 0 else delay_fall
        dout[begin + 5 :] = vdd if new > 0 else 0.0
        share = np.clip((time[window] - (time[begin] - step / 2 + delay - ramp / 2)) / ramp, 0.0, 1.0)
        outer[window] = -new * vdd * (2 * share - 1)
        outer[begin + per_clock :] = -new * vdd
        level = new
    decision = np.roll(dout, per_clock)
    y1 = 0.1 * np.sin(2 * np.pi * time / 1e-7)
    y2 = 0.2 * np.cos(2 * np.pi * time / 1e-7)
    columns = [np.full_like(time, vdd), clock, buffered, dout, decision, y1, y2, outer, outer * 0.99]
    table = np.empty((len(time), 18))
    for k, column in enumerate(columns):
        table[:, 2 * k] = time
        table[:, 2 * k + 1] = column
    return table


def test_idle_figures_time_each_dac_step_by_its_charge():
    start, carrier, figures, least, greatest = model.idle_figures(synthetic_idle(), 1.8, 100e6)
    assert figures["outer_rise"] == pytest.approx(0.06, abs=2e-3)
    assert figures["outer_fall"] == pytest.approx(0.08, abs=2e-3)
    assert figures["sample_delay"] == pytest.approx(0.005, abs=2e-4)
    assert figures["outer_high"] == pytest.approx(1.0, abs=1e-9)
    assert figures["inner_low"] == pytest.approx(0.99, abs=1e-9)
    assert carrier == pytest.approx(12.5e6, rel=1e-9)
    assert least == pytest.approx(0.25e-9, abs=1e-12) and greatest == pytest.approx(0.25e-9, abs=1e-12)
    assert start.y2 == pytest.approx(0.2 * math.cos(2 * math.pi * 10) / 1.8, abs=1e-6)


def test_idle_figures_swapped_edges_swap_the_times():
    _, _, figures, _, _ = model.idle_figures(synthetic_idle(delay_rise=0.8e-9, delay_fall=0.6e-9), 1.8, 100e6)
    assert figures["outer_rise"] == pytest.approx(0.08, abs=2e-3)
    assert figures["outer_fall"] == pytest.approx(0.06, abs=2e-3)


def test_idle_figures_refuse_a_wrong_supply_and_a_short_run():
    table = synthetic_idle()
    with pytest.raises(model.ModelError, match="supply"):
        model.idle_figures(table, 1.62, 100e6)
    with pytest.raises(model.ModelError, match="ends"):
        model.idle_figures(table[: len(table) // 2], 1.8, 100e6)


def test_ideal_command_prints_carrier_and_sqnr(capsys):
    assert model.main(["ideal", "--clocks", "4096", "--delay", "0.2"]) == 0
    printed = capsys.readouterr().out
    assert "carrier_mhz = " in printed and "sqnr_db = " in printed


def test_ideal_command_refuses_bad_input(capsys):
    assert model.main(["ideal", "--clocks", "400"]) == 1
    assert "sqnr_db" not in capsys.readouterr().out
    with pytest.raises(SystemExit):
        model.main(["ideal", "--delay", "nan"])
