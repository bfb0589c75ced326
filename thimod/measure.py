"""Bitstream measurements

The routines here turn the modulator's one-bit output, sampled once per clock,
into the figures that the benches print. They are shared by the transistor
benches and the loop model, so both judge a record in the same way.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CLOCK_HZ = 100e6
BAND_HZ = 500e3
FULL_SCALE_V = 1.0
DC_BINS = 3
SIGNAL_HALF_WIDTH = 2
LEVEL_TOLERANCE = 0.05


class BitstreamError(ValueError):
    """The input is missing, garbled or not a bitstream."""


class NotSettledError(BitstreamError):
    """A record that reads well, of a loop that does not settle to a valid bitstream within it."""


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    signal_bin: int
    signal_amplitude: float
    signal_power: float
    noise_power: float


def band_bins(length, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Index of the highest bin inside the band."""
    return int(np.floor(band_hz / clock_hz * length))


def sndr(samples, signal_bin=None, band_hz=BAND_HZ, clock_hz=CLOCK_HZ):
    """SNDR of a record with a Hann window.

    Bins 0 to 2 and the signal bin +-2 are left out of the noise, and every
    other bin in the band counts as noise or distortion. Without a signal bin
    the largest bin in the band outside DC is taken.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise BitstreamError(f"a record needs at least 64 samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise BitstreamError("the record holds values that are not finite")

    # Scale the Hann spectrum to one-sided power per bin
    length = len(samples)
    window = np.hanning(length)
    spectrum = np.fft.rfft(samples * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (length * np.sum(window**2))
    top = band_bins(length, clock_hz, band_hz)
    if top < DC_BINS + 2 * SIGNAL_HALF_WIDTH + 1:
        raise BitstreamError(f"the band holds only {top} bins of a {length}-sample record")

    # Find the signal
    if signal_bin is None:
        signal_bin = DC_BINS + int(np.argmax(power[DC_BINS : top + 1]))
    if not DC_BINS + SIGNAL_HALF_WIDTH <= signal_bin <= top - SIGNAL_HALF_WIDTH:
        raise BitstreamError(f"signal bin {signal_bin} is not inside bins {DC_BINS + SIGNAL_HALF_WIDTH} to {top - SIGNAL_HALF_WIDTH}")
    signal_bins = np.arange(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1)
    signal_power = float(np.sum(power[signal_bins]))

    # Sum the rest of the band
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS : top + 1] = True
    in_band[signal_bins] = False
    noise_power = float(np.sum(power[in_band]))
    if noise_power <= 0.0:
        raise BitstreamError("the band holds no noise, so the SNDR is not defined")
    if signal_power <= 0.0:
        raise BitstreamError(f"bin {signal_bin} holds no signal, so the SNDR is not defined")
    return Spectrum(
        sndr_db=10.0 * np.log10(signal_power / noise_power),
        signal_bin=int(signal_bin),
        signal_amplitude=float(np.sqrt(2.0 * signal_power)),
        signal_power=signal_power,
        noise_power=noise_power,
    )


def carrier_hz(bits, clock_hz=CLOCK_HZ):
    """Carrier frequency from the rising edges of a bitstream.

    The mean period runs from the first rising edge to the last one, so the
    figure does not depend on where the window cuts a carrier period.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1:
        raise BitstreamError(f"a bitstream must be one row of samples, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        index = int(np.flatnonzero(~np.isfinite(bits))[0])
        raise BitstreamError(f"sample {index} of the bitstream is {bits[index]}, not a bit")
    rising = np.flatnonzero((bits[1:] > 0) & (bits[:-1] <= 0)) + 1
    if len(rising) < 3:
        raise BitstreamError(f"the bitstream has {len(rising)} rising edges, too few for a carrier")
    return clock_hz * (len(rising) - 1) / (rising[-1] - rising[0])


def check_supply(vdd, source="the supply"):
    """The supply as a float, refused unless it is a finite positive voltage."""
    try:
        volts = float(vdd)
    except (TypeError, ValueError):
        raise BitstreamError(f"{source} is {vdd!r}, not a voltage") from None
    if not math.isfinite(volts) or volts <= 0.0:
        raise BitstreamError(f"{source} is {vdd!r}, but a supply must be a finite voltage above 0 V")
    return volts


def read_levels(path, vdd, count=None, clock_hz=CLOCK_HZ):
    """Read a sampled logic output written by ngspice's wrdata and map it to +-1.

    The file holds time and voltage, one sample a clock. Every sample must lie
    within 5% of VDD of 0 V or of VDD. A sample nearer mid-rail is reported as
    metastable or undriven, and a record whose high or low level sits further
    from its rail was taken at another supply than the one given.
    """
    vdd = check_supply(vdd)
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"no bitstream file at {path}")

    # Parse the table
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BitstreamError(f"{path} cannot be read: {error}") from None
    if not text.strip():
        raise BitstreamError(f"{path} is empty")
    try:
        table = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise BitstreamError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[0] == 0 or table.shape[1] < 2:
        raise BitstreamError(f"{path} needs two columns (time, voltage), got shape {table.shape}")
    times, volts = table[:, 0], table[:, 1]
    if count is not None and len(volts) < count:
        raise BitstreamError(f"{path} holds {len(volts)} samples, {count} expected")

    # Refuse NaN and inf before any comparison, which would read them as a low bit
    for name, column in (("time", times), ("voltage", volts)):
        bad = np.flatnonzero(~np.isfinite(column))
        if len(bad):
            raise BitstreamError(f"line {bad[0] + 1} of {path} has {name} {column[bad[0]]}, not a finite number")

    # Check one sample a clock
    if len(times) > 1:
        steps = np.diff(times)
        period = 1.0 / clock_hz
        off = np.flatnonzero(np.abs(steps - period) > 0.01 * period)
        if len(off):
            index = int(off[0])
            raise BitstreamError(
                f"lines {index + 1} and {index + 2} of {path} are {steps[index]:.4g} s apart, not one clock ({period:.4g} s)")

    # Check the logic levels against the supply
    middle = np.abs(volts - vdd / 2) < 0.3 * vdd
    if np.any(middle):
        index = int(np.flatnonzero(middle)[0])
        raise BitstreamError(
            f"sample {index} of {path} is {volts[index]:.3f} V, not a logic level at VDD = {vdd} V "
            "(metastable or undriven output, or the wrong supply)")
    high = volts > vdd / 2
    if high.all() or not high.any():
        level = "high" if high.all() else "low"
        raise BitstreamError(f"every sample of {path} is {level}, so its levels cannot be checked against VDD = {vdd} V")
    tolerance = LEVEL_TOLERANCE * vdd
    for name, level, rail in (("high", np.median(volts[high]), vdd), ("low", np.median(volts[~high]), 0.0)):
        if abs(level - rail) > tolerance:
            raise BitstreamError(
                f"the {name} level of {path} is {level:.3f} V, {abs(level - rail):.3f} V from {rail} V, "
                f"more than {tolerance:.3f} V ({LEVEL_TOLERANCE:.0%} of VDD), so the record does not match VDD = {vdd} V")
    distance = np.where(high, np.abs(volts - vdd), np.abs(volts))
    if np.any(distance > tolerance):
        index = int(np.argmax(distance))
        raise BitstreamError(f"sample {index} of {path} is {volts[index]:.3f} V, more than {LEVEL_TOLERANCE:.0%} of VDD from a rail at VDD = {vdd} V")
    bits = np.where(high, 1.0, -1.0)
    return bits[:count] if count is not None else bits


def read_table(path, columns):
    """Read a table written by ngspice's wrdata with wr_singlescale set, time first."""
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"no table at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BitstreamError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns + 1:
        raise BitstreamError(f"{path} needs {columns + 1} columns (time and {columns} voltages), got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise BitstreamError(f"{path} holds values that are not finite")
    return table[:, 1:]


def valid_from(bits, outputs, vdd, first, clock_hz=CLOCK_HZ, carrier_min_hz=10e6, carrier_max_hz=16.666e6,
               headroom_v=0.2, periods=4, settled=100):
    """First sample from which a bitstream is valid.

    The bitstream is valid from a rising edge of dout at or after `first` if,
    from there to the end of the record, every run of `periods` carrier
    periods has a mean frequency inside the carrier window, no gap after the
    last edge is longer than the window's longest period, and every
    integrator output in `outputs` (one row a sample) stays `headroom_v` from
    both rails. At least `settled` samples of the record must follow.
    """
    bits = np.asarray(bits)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != len(bits):
        raise BitstreamError(f"{len(bits)} bitstream samples but integrator outputs of shape {outputs.shape}")
    if not 0 < first < len(bits):
        raise BitstreamError(f"the first sample {first} is outside a record of {len(bits)} samples")

    # Mark samples with both integrators inside their swing
    inside = (outputs.min(axis=1) >= headroom_v) & (outputs.max(axis=1) <= vdd - headroom_v)
    inside_to_end = np.flip(np.logical_and.accumulate(np.flip(inside)))

    # Judge each run of periods from its first rising edge on
    rising = np.flatnonzero((bits[1:] > 0) & (bits[:-1] <= 0)) + 1
    rising = rising[rising >= first]
    longest = clock_hz / carrier_min_hz
    if len(rising) <= periods or len(bits) - rising[-1] > longest:
        raise NotSettledError("the bitstream does not hold a carrier at the end of the record")
    spans = rising[periods:] - rising[:-periods]
    frequency = periods * clock_hz / spans
    good = (frequency >= carrier_min_hz) & (frequency <= carrier_max_hz)
    good_to_end = np.flip(np.logical_and.accumulate(np.flip(good)))

    # Take the earliest edge from which both hold to the end
    for index, edge in enumerate(rising[: len(good)]):
        if good_to_end[index] and inside_to_end[edge]:
            if len(bits) - edge < settled:
                break
            return int(edge)
    raise NotSettledError(f"the bitstream is not valid for the last {settled} samples of the record")
