"""Synthetic bitstreams for the tests"""

import numpy as np

from thimod import measure

LENGTH = 4096


def pwm_stream(amplitude, carrier_period=8, signal_bin=5, length=LENGTH):
    """Clocked PWM of a sine, one pulse per carrier period, periodic in the record."""
    frames = length // carrier_period
    centres = (np.arange(frames) + 0.5) * carrier_period
    duty = 0.5 * (1 + amplitude * np.sin(2 * np.pi * signal_bin * centres / length + 0.3))
    highs = np.rint(duty * carrier_period).astype(int)
    bits = -np.ones(length)
    for frame, count in enumerate(highs):
        start = frame * carrier_period + (carrier_period - count) // 2
        bits[start : start + count] = 1.0
    return bits


def periodic_reference(bits, signal_bin=5):
    """SNDR and tone amplitude of an exactly periodic record from the plain DFT.

    Bins 0 to 2 and the signal bin +-2 are left out, as in measure.sndr.
    """
    top = measure.band_bins(len(bits))
    spectrum = np.fft.rfft(bits)
    power = np.abs(spectrum) ** 2
    noise = power[3:top + 1].sum() - power[signal_bin - 2 : signal_bin + 3].sum()
    return 10 * np.log10(power[signal_bin] / noise), 2 * abs(spectrum[signal_bin]) / len(bits)


def sigma_delta(level_dbfs, total, vdd=1.8, settle=512, signal_bin=5):
    """First-order sigma-delta of a sine at bin 5 of a 4096-clock record after settle clocks."""
    n = np.arange(total)
    amplitude = 10 ** (level_dbfs / 20) / vdd
    signal = amplitude * np.sin(2 * np.pi * signal_bin * (n - settle) / LENGTH)
    state, bits = 0.0, np.empty(total)
    for index, value in enumerate(signal):
        bits[index] = 1.0 if state >= 0 else -1.0
        state += value - bits[index]
    return bits


def write_levels(path, bits, vdd):
    """Write bits as ngspice's wrdata does, time and voltage, one sample a clock."""
    times = np.arange(len(bits)) * 10e-9
    np.savetxt(path, np.column_stack([times, np.where(np.asarray(bits) > 0, vdd, 0.0)]))
