"""Clocked loop of the ideal modulator

With v = +-1 the flip-flop output and u the input, both in DAC units
(VDD differential), the two integrators follow

    dy1/dt = c1 (u - v)
    dy2/dt = c2 y1 - c3 v

c1 = 1/(Rin C1), c2 = 1/(R2 C2), c3 = 1/(Rd2 C2). Between two events v is
constant, so one step of length t is exact:

    y2 <- y2 + (c2 y1 - c3 v) t + c1 c2 (u - v) t^2 / 2
    y1 <- y1 + c1 (u - v) t

Clock edge k sits at time k + 1/2 clocks from the start of the run, as in the
transistor benches, and sample k of the bitstream is dout half a clock before
edge k. At each edge the flip-flop takes the comparator's held decision, the
DAC steps `dac_delay` clocks after the edge, and the comparator decides on
y2 `aperture` clocks after the edge. With hysteresis h the comparator keeps
its last decision d until y2 crosses offset - d h/2.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from thimod import measure

RIN = 50e3
C1 = 2.0e-12
R2 = 32e3
C2 = 2.0e-12
RD2 = 47.8e3


class LoopError(ValueError):
    """A loop setting or starting state that the model cannot run."""


@dataclass(frozen=True)
class Loop:
    rc: float = 1.0
    rin: float = RIN
    c1: float = C1
    r2: float = R2
    c2: float = C2
    rd2: float = RD2
    dac_delay: float = 0.04
    aperture: float = 0.0
    hysteresis_v: float = 0.0
    offset_v: float = 0.0
    vdd: float = 1.8
    clock_hz: float = measure.CLOCK_HZ

    def __post_init__(self):
        for name in ("rc", "rin", "c1", "r2", "c2", "rd2", "vdd", "clock_hz"):
            if not getattr(self, name) > 0:
                raise LoopError(f"{name} must be positive, got {getattr(self, name)}")
        if not 0.0 <= self.dac_delay < 1.0:
            raise LoopError(f"the DAC delay must lie in 0 to 1 clock, got {self.dac_delay}")
        if not 0.0 <= self.aperture < 1.0:
            raise LoopError(f"the comparator aperture must lie in 0 to 1 clock, got {self.aperture}")
        if self.hysteresis_v < 0:
            raise LoopError(f"the hysteresis must not be negative, got {self.hysteresis_v}")
        for name in ("rc", "c1", "r2", "c2", "rd2", "dac_delay", "aperture", "hysteresis_v", "offset_v", "vdd"):
            if not math.isfinite(getattr(self, name)):
                raise LoopError(f"{name} is not finite")

    def coefficients(self):
        """c1, c2, c3 in 1/clock. An infinite Rin leaves a pure integrator."""
        period = 1.0 / self.clock_hz
        c1 = period / (self.rin * self.c1 * self.rc)
        c2 = period / (self.r2 * self.c2 * self.rc)
        c3 = period / (self.rd2 * self.c2 * self.rc)
        return c1, c2, c3

    def r_hz(self):
        """r = c1 c2 / c3 as a frequency."""
        c1, c2, c3 = self.coefficients()
        return c1 * c2 / c3 * self.clock_hz / (2 * math.pi)


@dataclass(frozen=True)
class Start:
    y1_v: float = 0.0
    y2_v: float = 0.0
    dout: int = 1
    decision: int = 1

    def __post_init__(self):
        if self.dout not in (1, -1) or self.decision not in (1, -1):
            raise LoopError("dout and the held decision must each be +1 or -1")
        if not (math.isfinite(self.y1_v) and math.isfinite(self.y2_v)):
            raise LoopError("the starting integrator outputs must be finite")


@dataclass
class Result:
    bits: np.ndarray
    carrier_hz: float
    runs: list = field(default_factory=list)
    y2_peak_v: float = 0.0


def step(y1, y2, v, u, t, c1, c2, c3):
    """Exact integration over t clocks with the DAC held at v."""
    y2 = y2 + (c2 * y1 - c3 * v) * t + c1 * c2 * (u - v) * t * t / 2
    y1 = y1 + c1 * (u - v) * t
    return y1, y2


def run_lengths(bits):
    """Lengths of the complete runs, the partial first and last ones dropped."""
    bits = np.asarray(bits)
    changes = np.flatnonzero(bits[1:] != bits[:-1]) + 1
    return [int(length) for length in np.diff(changes)]


def inputs(u, clocks):
    """One input a clock from a constant or from a sequence of exactly `clocks` values."""
    values = np.asarray(u, dtype=float)
    if values.ndim == 0:
        values = np.full(clocks, float(values))
    elif values.ndim != 1 or len(values) != clocks:
        raise LoopError(f"the input holds {values.size} values, one for each of the {clocks} clocks expected")
    if not np.all(np.isfinite(values)):
        raise LoopError("the input is not finite")
    return values.tolist()


def simulate(loop=Loop(), start=Start(), clocks=400, first=100, u=0.0):
    """Bitstream, carrier over clocks first to clocks, and the runs found there.

    u is a constant or one value a clock. u[k] holds over the clock that ends
    at edge k, and u[0] over the half clock before the first edge.
    """
    if clocks <= first or first < 0:
        raise LoopError(f"the window of clocks {first} to {clocks} is empty")
    u = inputs(u, clocks)
    c1, c2, c3 = loop.coefficients()
    y1, y2 = start.y1_v / loop.vdd, start.y2_v / loop.vdd
    hysteresis = loop.hysteresis_v / loop.vdd
    offset = loop.offset_v / loop.vdd
    v, held = start.dout, start.decision
    bits = np.empty(clocks, dtype=int)
    peak = 0.0

    # Run the half clock before the first edge
    y1, y2 = step(y1, y2, v, u[0], 0.5, c1, c2, c3)
    bits[0] = v

    for k in range(clocks - 1):
        pending = held
        u_clock = u[k + 1]

        # Order the comparator's decision and the DAC step inside this clock
        events = sorted([(loop.aperture, "sample"), (loop.dac_delay, "dac")])
        now = 0.0
        for at, what in events:
            y1, y2 = step(y1, y2, v, u_clock, at - now, c1, c2, c3)
            now = at
            if what == "dac":
                v = pending
            else:
                held = 1 if y2 > offset - held * hysteresis / 2 else -1
        y1, y2 = step(y1, y2, v, u_clock, 1.0 - now, c1, c2, c3)
        peak = max(peak, abs(y2))
        bits[k + 1] = pending

    window = bits[first:clocks]
    carrier = measure.carrier_hz(window, loop.clock_hz)
    return Result(bits=bits, carrier_hz=carrier, runs=run_lengths(window), y2_peak_v=peak * loop.vdd)


def level(text):
    """+1 or -1 from 1, -1, high or low."""
    named = {"1": 1, "+1": 1, "high": 1, "-1": -1, "low": -1, "0": -1}
    if text.lower() not in named:
        raise argparse.ArgumentTypeError(f"{text!r} is not a logic level (high, low, 1 or -1)")
    return named[text.lower()]


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.clocked", description="Clocked loop of the ideal modulator at zero input")
    parser.add_argument("--rc", type=finite, default=1.0, help="RC scale against nominal")
    parser.add_argument("--rd2", type=finite, default=RD2 / 1e3, help="Rd2 in kOhm at nominal RC")
    parser.add_argument("--dac-delay", type=finite, default=0.04, help="DAC step after the clock edge, clocks")
    parser.add_argument("--aperture", type=finite, default=0.0, help="comparator decision instant after the edge, clocks")
    parser.add_argument("--hysteresis", type=finite, default=0.0, help="comparator hysteresis, mV differential")
    parser.add_argument("--offset", type=finite, default=0.0, help="comparator offset, mV differential")
    parser.add_argument("--vdd", type=finite, default=1.8, help="supply, V")
    parser.add_argument("--y1", type=finite, default=0.0, help="starting y1, V differential")
    parser.add_argument("--y2", type=finite, default=0.0, help="starting y2, V differential")
    parser.add_argument("--dout", type=level, default=1, help="starting flip-flop output")
    parser.add_argument("--decision", type=level, default=1, help="starting comparator decision")
    parser.add_argument("--clocks", type=int, default=400)
    parser.add_argument("--first", type=int, default=100, help="first clock of the carrier window")
    parser.add_argument("--input", type=finite, default=0.0, help="DC input, V differential")
    arguments = parser.parse_args(argv)

    try:
        loop = Loop(rc=arguments.rc, rd2=arguments.rd2 * 1e3, dac_delay=arguments.dac_delay, aperture=arguments.aperture,
                    hysteresis_v=arguments.hysteresis * 1e-3, offset_v=arguments.offset * 1e-3, vdd=arguments.vdd)
        start = Start(y1_v=arguments.y1, y2_v=arguments.y2, dout=arguments.dout, decision=arguments.decision)
        print(f"running {arguments.clocks} clocks, r = 2 pi {loop.r_hz() / 1e6:.3f} MHz")
        result = simulate(loop, start, arguments.clocks, arguments.first, arguments.input / arguments.vdd)
    except (LoopError, measure.BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    lengths, counts = np.unique(result.runs, return_counts=True)
    print("runs = " + ", ".join(f"{length}:{count}" for length, count in zip(lengths, counts)))
    print(f"y2_peak_v = {result.y2_peak_v:.4f}")
    print(f"carrier_mhz = {result.carrier_hz / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
