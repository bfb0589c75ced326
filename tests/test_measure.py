"""Bitstream measurement tests"""

from pathlib import Path

import numpy as np
import pytest
from bitstreams import LENGTH, periodic_reference, pwm_stream

from thimod import measure

CASES = Path(__file__).parent / "cases"


def tone(bin_index, amplitude, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * bin_index * n / LENGTH + phase)


def carrier_square(period=8):
    return np.where(np.arange(LENGTH) % period < period // 2, 1.0, -1.0)


def test_sine_with_known_sndr():
    print("checking a -6 dB sine with three error tones and an out-of-band carrier")
    record = tone(5, 0.5) + tone(10, 5e-4) + tone(13, 1e-3, 1.1) + tone(17, 7e-4, 2.0)
    record += 0.01 + 0.3 * carrier_square()
    expected = 10 * np.log10(0.5**2 / (5e-4**2 + 1e-3**2 + 7e-4**2))
    found = measure.sndr(record)
    assert found.signal_bin == 5
    assert found.sndr_db == pytest.approx(expected, abs=0.05)
    assert found.signal_amplitude == pytest.approx(0.5, rel=2e-3)


def test_noise_power_of_white_noise():
    print("checking that white noise of known variance reads at its level")
    generator = np.random.default_rng(7)
    noise = generator.normal(0.0, 1e-3, LENGTH)
    found = measure.sndr(tone(5, 0.5) + noise)
    bins = measure.band_bins(LENGTH) - 3 - 4
    expected = 10 * np.log10(0.125 / (1e-6 * bins * 2 / LENGTH))
    assert found.sndr_db == pytest.approx(expected, abs=1.5)


def test_pwm_stream_with_carrier():
    print("checking a clocked PWM stream with a 12.5 MHz carrier against its exact periodic spectrum")
    bits = pwm_stream(0.6)
    expected, exact_amplitude = periodic_reference(bits)
    found = measure.sndr(bits, signal_bin=5)
    assert 20 < expected < 60
    assert found.sndr_db == pytest.approx(expected, abs=1.0)
    assert found.signal_amplitude == pytest.approx(exact_amplitude, rel=0.01)
    assert measure.carrier_hz(bits) == pytest.approx(12.5e6, rel=1e-9)


@pytest.mark.parametrize("amplitudes", [(0.4, 0.04), (0.04, 0.4)])
def test_largest_tone_is_taken_in_both_orders(amplitudes):
    print(f"checking tones at bins 5 and 11 with amplitudes {amplitudes}")
    record = tone(5, amplitudes[0]) + tone(11, amplitudes[1])
    found = measure.sndr(record)
    assert found.signal_bin == (5 if amplitudes[0] > amplitudes[1] else 11)
    assert found.sndr_db == pytest.approx(20.0, abs=0.05)


def test_carrier_counts_rising_edges():
    print("checking that the carrier comes from rising edges only")
    bits = -np.ones(60)
    for start, stop in ((10, 12), (18, 22), (26, 30), (40, 41)):
        bits[start:stop] = 1.0
    assert measure.carrier_hz(bits) == pytest.approx(100e6 * 3 / 30)
    assert measure.carrier_hz(-bits) == pytest.approx(100e6 * 3 / 29)


def test_carrier_needs_edges():
    with pytest.raises(measure.BitstreamError, match="rising edges"):
        measure.carrier_hz(np.ones(300))


def test_signal_outside_band_fails():
    with pytest.raises(measure.BitstreamError, match="signal bin"):
        measure.sndr(tone(30, 0.5), signal_bin=30)


def test_short_or_broken_record_fails():
    with pytest.raises(measure.BitstreamError, match="at least 64"):
        measure.sndr(np.ones(10))
    record = tone(5, 0.5)
    record[100] = np.nan
    with pytest.raises(measure.BitstreamError, match="not finite"):
        measure.sndr(record)


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_carrier_refuses_non_finite_bits(value):
    print(f"checking that a {value} sample is refused rather than read as a low bit")
    bits = np.where(np.arange(400) % 8 < 4, 1.0, -1.0)
    bits[50] = value
    with pytest.raises(measure.BitstreamError, match="sample 50"):
        measure.carrier_hz(bits)


def test_levels_of_a_clean_record():
    print("checking that a 1.8 V record reads as its bits and gives a 25 MHz carrier")
    bits = measure.read_levels(CASES / "dout_toggle_1v8.txt", 1.8)
    assert bits.tolist() == [1.0, 1.0, -1.0, -1.0] * 4 + [1.0]
    assert measure.carrier_hz(bits) == pytest.approx(25e6, rel=1e-12)
    assert len(measure.read_levels(CASES / "dout_toggle_1v8.txt", 1.8, count=9)) == 9


@pytest.mark.parametrize("case, message", [
    ("dout_nan_value.txt", "line 7 .* voltage nan"),
    ("dout_inf_value.txt", "line 10 .* voltage inf"),
    ("dout_nan_time.txt", "line 8 .* time nan"),
    ("dout_inf_time.txt", "line 13 .* time -inf"),
    ("dout_repeated_time.txt", "not one clock"),
    ("dout_empty.txt", "is empty"),
    ("dout_garbled.txt", "not a table of numbers"),
    ("dout_one_column.txt", "two columns"),
    ("dout_metastable.txt", "not a logic level"),
    ("dout_stuck_high.txt", "every sample .* is high"),
    ("dout_weak_high.txt", "high level .* 1.700 V"),
    ("no_such_file.txt", "no bitstream file"),
])
def test_bad_record_is_refused(case, message):
    print(f"checking that {case} is refused")
    with pytest.raises(measure.BitstreamError, match=message):
        measure.read_levels(CASES / case, 1.8)


def test_short_record_is_refused():
    with pytest.raises(measure.BitstreamError, match="17 samples, 18 expected"):
        measure.read_levels(CASES / "dout_toggle_1v8.txt", 1.8, count=18)


@pytest.mark.parametrize("vdd", [1.62, 1.98, 0.9])
def test_supply_that_does_not_match_the_record_is_refused(vdd):
    print(f"checking that a 1.8 V record is refused at a {vdd} V supply")
    with pytest.raises(measure.BitstreamError, match=f"does not match VDD = {vdd} V"):
        measure.read_levels(CASES / "dout_toggle_1v8.txt", vdd)


def test_supply_far_from_the_record_is_refused():
    with pytest.raises(measure.BitstreamError, match="not a logic level"):
        measure.read_levels(CASES / "dout_toggle_1v8.txt", 3.6)


@pytest.mark.parametrize("vdd", [0, 0.0, -1.8, np.nan, np.inf, -np.inf, None, "abc"])
def test_bad_supply_is_refused(vdd):
    print(f"checking that the supply {vdd!r} is refused")
    with pytest.raises(measure.BitstreamError, match="supply"):
        measure.read_levels(CASES / "dout_toggle_1v8.txt", vdd)


def test_supply_check_passes_a_voltage():
    assert measure.check_supply("1.62") == 1.62
    assert measure.check_supply(1.98) == 1.98
