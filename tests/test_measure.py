"""Bitstream measurement tests"""

import numpy as np
import pytest

from thimod import measure

LENGTH = 4096


def tone(bin_index, amplitude, phase=0.3):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * np.pi * bin_index * n / LENGTH + phase)


def carrier_square(period=8):
    return np.where(np.arange(LENGTH) % period < period // 2, 1.0, -1.0)


def pwm_stream(amplitude, carrier_period=8, signal_bin=5):
    """Clocked PWM of a sine, one pulse per carrier period, periodic in the record."""
    frames = LENGTH // carrier_period
    centres = (np.arange(frames) + 0.5) * carrier_period
    duty = 0.5 * (1 + amplitude * np.sin(2 * np.pi * signal_bin * centres / LENGTH + 0.3))
    highs = np.rint(duty * carrier_period).astype(int)
    bits = -np.ones(LENGTH)
    for frame, count in enumerate(highs):
        start = frame * carrier_period + (carrier_period - count) // 2
        bits[start : start + count] = 1.0
    return bits


def periodic_reference(bits, signal_bin=5):
    """SNDR of an exactly periodic record from the plain DFT, with the same bins left out."""
    power = np.abs(np.fft.rfft(bits)) ** 2
    top = measure.band_bins(LENGTH)
    noise = power[signal_bin + 3 : top + 1].sum()
    return 10 * np.log10(power[signal_bin] / noise)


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
    expected = periodic_reference(bits)
    found = measure.sndr(bits, signal_bin=5)
    assert 20 < expected < 60
    assert found.sndr_db == pytest.approx(expected, abs=1.0)
    exact_amplitude = 2 * abs(np.fft.rfft(bits)[5]) / LENGTH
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
