"""Thimod loop model"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from thimod import measure
from thimod.clocked import finite, level, run_lengths
from thimod.netlist import corner_deck, logical_lines

BOLTZMANN = 1.380649e-23
JITTER_S = 10e-12
RECORD_CLOCKS = 65536
SETTLE_CLOCKS = 512
SIGNAL_CYCLES = 80
AMPLITUDES_DBFS = (-20.0, -10.0, -6.0, -4.0, -3.0, -2.0, -1.0, 0.0)
START_CLOCK = 100
LAST_CLOCK = 400
SEED = 20261220
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# Nominal first-cut elements, used by the ideal loop
NOMINAL = {"rin": 50e3, "rd1": 50e3, "c1": 3.0e-12, "r2": 21.3e3, "c2": 2.0e-12, "rd2": 47.8e3}

# Inputs of the state equations, in this order
INPUTS = ("u", "outer", "inner", "noise1", "noise2", "error1", "error2")
U, OUTER, INNER, NOISE1, NOISE2, ERROR1, ERROR2 = range(len(INPUTS))


class ModelError(ValueError):
    """A block figure, a run or a setting that the model cannot use."""


@dataclass(frozen=True)
class Blocks:
    """Loop parameters in DAC units (VDD differential) and clocks."""

    vdd: float
    c_input: float
    c_outer: float
    c_second: float
    c_inner: float
    shape1: tuple = ()
    shape2: tuple = ()
    error1: tuple = ()
    error2: tuple = ()
    outer_high: float = 1.0
    outer_low: float = 1.0
    inner_high: float = 1.0
    inner_low: float = 1.0
    sample_delay: float = 0.0
    outer_rise: float = 0.04
    outer_fall: float = 0.04
    inner_rise: float = 0.04
    inner_fall: float = 0.04
    offset: float = 0.0
    hysteresis: float = 0.0
    regeneration: tuple = ()
    noise1_v2_hz: float = 0.0
    noise2_v2_hz: float = 0.0
    jitter_s: float = 0.0
    clock_hz: float = measure.CLOCK_HZ

    def __post_init__(self):
        for name, value in asdict(self).items():
            values = np.ravel(np.asarray(value, dtype=float)) if not isinstance(value, float) else [value]
            if not np.all(np.isfinite(values)):
                raise ModelError(f"block figure {name} is not finite: {value}")
        for name in ("vdd", "c_second", "c_inner", "outer_high", "outer_low", "inner_high", "inner_low", "clock_hz"):
            if not getattr(self, name) > 0:
                raise ModelError(f"block figure {name} must be positive, got {getattr(self, name)}")
        for name in ("c_input", "c_outer", "noise1_v2_hz", "noise2_v2_hz", "jitter_s", "hysteresis", "sample_delay"):
            if getattr(self, name) < 0:
                raise ModelError(f"block figure {name} must not be negative, got {getattr(self, name)}")
        for name in ("outer_rise", "outer_fall", "inner_rise", "inner_fall"):
            if not self.sample_delay < getattr(self, name) < 1.0:
                raise ModelError(f"the DAC edge {name} at {getattr(self, name):.3f} clocks must fall after the comparator samples "
                                 f"({self.sample_delay:.3f} clocks) and within the clock")
        for name in ("shape1", "shape2"):
            shape = getattr(self, name)
            if shape and (len(shape) != 4 or not (shape[0] > 0 and shape[1] > 0)):
                raise ModelError(f"{name} must be (a0, a1, b1, b2) of a stable second-order shape, got {shape}")
        for name in ("error1", "error2"):
            table = getattr(self, name)
            if table:
                if len(table) != 2 or len(table[0]) != len(table[1]) or len(table[0]) < 5:
                    raise ModelError(f"{name} must be two equal columns of at least five points")
                if np.any(np.diff(table[0]) <= 0):
                    raise ModelError(f"{name} must rise through its output levels")
        if self.regeneration and (len(self.regeneration) != 2 or self.regeneration[1] <= 0):
            raise ModelError(f"regeneration must be (delay at 1 V, time constant) in clocks, got {self.regeneration}")

    @classmethod
    def from_dict(cls, figures):
        if not isinstance(figures, dict):
            raise ModelError("block figures must be a table of names and values")
        known = set(cls.__dataclass_fields__)
        unknown = set(figures) - known
        if unknown:
            raise ModelError(f"unknown block figures: {', '.join(sorted(unknown))}")
        for name in ("vdd", "c_input", "c_outer", "c_second", "c_inner"):
            if name not in figures:
                raise ModelError(f"block figure {name} is missing")
        converted = {}
        for name, value in figures.items():
            try:
                if name in ("error1", "error2"):
                    converted[name] = tuple(tuple(float(x) for x in column) for column in value) if value else ()
                elif name in ("shape1", "shape2", "regeneration"):
                    converted[name] = tuple(float(x) for x in value) if value else ()
                else:
                    converted[name] = float(value)
            except (TypeError, ValueError):
                raise ModelError(f"block figure {name} is not a number: {value!r:.80}") from None
        return cls(**converted)

    def r_hz(self):
        """r = c1 c2 / c3 as a frequency."""
        return self.c_input * self.c_second / self.c_inner * self.clock_hz / (2 * math.pi)


def ideal_blocks(rc=1.0, delay=0.04, vdd=1.8, offset_v=0.0, hysteresis_v=0.0, clock_hz=measure.CLOCK_HZ, outer=True):
    """Infinite gain, no poles, no noise, one DAC delay after the edge. Without the outer loop, a pure integrator."""
    if not rc > 0:
        raise ModelError(f"the RC scale must be positive, got {rc}")
    period = 1.0 / clock_hz
    return Blocks(
        vdd=vdd,
        c_input=period / (NOMINAL["rin"] * NOMINAL["c1"] * rc) if outer else 0.0,
        c_outer=period / (NOMINAL["rd1"] * NOMINAL["c1"] * rc) if outer else 0.0,
        c_second=period / (NOMINAL["r2"] * NOMINAL["c2"] * rc),
        c_inner=period / (NOMINAL["rd2"] * NOMINAL["c2"] * rc),
        outer_rise=delay, outer_fall=delay, inner_rise=delay, inner_fall=delay,
        offset=offset_v / vdd, hysteresis=hysteresis_v / vdd, clock_hz=clock_hz,
    )


@dataclass(frozen=True)
class Start:
    y1: float = 0.0
    y2: float = 0.0
    dout: int = 1
    decision: int = 1

    def __post_init__(self):
        if self.dout not in (1, -1) or self.decision not in (1, -1):
            raise ModelError("dout and the pending decision must each be +1 or -1")
        if not (math.isfinite(self.y1) and math.isfinite(self.y2)):
            raise ModelError("the starting integrator outputs must be finite")


@dataclass
class Run:
    bits: np.ndarray
    y1_peak: np.ndarray
    y2_peak: np.ndarray
    outside_tables: np.ndarray = field(default=None)
    traced: np.ndarray = field(default=None)


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2.0**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Loop:
    """State equations of both integrators, augmented with their inputs."""

    def __init__(self, blocks):
        self.blocks = b = blocks
        names = ["s1"] + (["q1a", "q1b"] if b.shape1 else []) + ["s2"] + (["q2a", "q2b"] if b.shape2 else [])
        n = len(names)
        index = {name: k for k, name in enumerate(names)}
        a = np.zeros((n, n))
        inputs = np.zeros((n, len(INPUTS)))

        def shaped_output(stage, shape):
            """Output of integrator stage: its state through the fitted shape, or the state itself."""
            output = np.zeros(n)
            state = index[f"s{stage}"]
            if not shape:
                output[state] = 1.0
                return output
            a0, a1, b1, b2 = shape
            first, second = index[f"q{stage}a"], index[f"q{stage}b"]
            a[first, second] = 1.0
            a[second, [first, second, state]] = [-a0, -a1, 1.0]
            output[[state, first, second]] = [b2, a0 - b2 * a0, b1 - b2 * a1]
            return output

        # First integrator and its output shape
        inputs[index["s1"], [U, NOISE1, OUTER, ERROR1]] = [b.c_input, b.c_input, -b.c_outer, -(b.c_input + b.c_outer)]
        out1 = shaped_output(1, b.shape1)

        # Second integrator, driven by the first's output
        a[index["s2"]] += b.c_second * out1
        inputs[index["s2"], [NOISE2, INNER, ERROR2]] = [b.c_second, -b.c_inner, -(b.c_second + b.c_inner)]
        out2 = shaped_output(2, b.shape2)

        self.states = n
        self.index = index
        self.out1, self.out2 = out1, out2
        self.matrix = np.zeros((n + len(INPUTS),) * 2)
        self.matrix[:n, :n] = a
        self.matrix[:n, n:] = inputs

    def transition(self, clocks):
        return expm(self.matrix * clocks)

    def state(self, start):
        """Augmented state at rest with the starting outputs and DAC levels."""
        b = self.blocks
        x = np.zeros(len(self.matrix))
        for k, (name, y, shape) in enumerate((("1", start.y1, b.shape1), ("2", start.y2, b.shape2))):
            x[self.index["s" + name]] = y
            if shape:
                x[self.index[f"q{name}a"]] = y / shape[0]
        x[self.states + OUTER] = b.outer_high if start.dout > 0 else -b.outer_low
        x[self.states + INNER] = b.inner_high if start.dout > 0 else -b.inner_low
        return x


# Case of a clock (rising, falling or no DAC step) from (new - old) // 2 + 1 of the flip-flop output
CASE_OF_STEP = np.array([1, 2, 0])
TAYLOR_ORDERS = np.arange(1, 7)
TAYLOR_FACTORIALS = np.array([1.0, 2.0, 6.0, 24.0, 120.0, 720.0])


class ClockMaps:
    """One clock of the loop as maps from the edge, for a rising, a falling and no DAC step.

    A clock has four segments: to the comparator's sample, to the first DAC
    step, to the second and to the next edge. Each segment holds the input at
    its midpoint, which enters through a column of its own, so a map from the
    edge covers several segments and one product serves every run of a batch.
    The maps act on row vectors of the augmented state, the three cases side by
    side.
    """

    def __init__(self, loop):
        b = loop.blocks
        n = loop.states
        width = len(loop.matrix)
        hold = np.eye(width)
        hold[n + U, n + U] = 0.0
        unit = np.zeros(width)
        unit[n + U] = 1.0
        levels = {OUTER: (-b.outer_low, b.outer_high), INNER: (-b.inner_low, b.inner_high)}

        samples, steps, lasts = [], [], []
        self.sample_input = np.zeros(3)
        self.step_inputs = np.zeros((3, 3, width))
        self.step_levels = np.zeros((3, width))
        self.last_input = np.zeros((3, width))
        self.midpoints = np.zeros((3, 4))
        for case, (outer, inner) in enumerate(((b.outer_rise, b.inner_rise), (b.outer_fall, b.inner_fall), (b.outer_rise, b.inner_rise))):
            first, second = sorted((outer, inner))
            order = (OUTER, INNER) if outer <= inner else (INNER, OUTER)
            bounds = (0.0, b.sample_delay, first, second, 1.0)
            segments = [loop.transition(end - begin) for begin, end in zip(bounds[:-1], bounds[1:])]
            self.midpoints[case] = [(begin + end) / 2 for begin, end in zip(bounds[:-1], bounds[1:])]

            # Sample of y2 after the first segment
            samples.append(loop.out2 @ (segments[0] @ hold)[:n])
            self.sample_input[case] = loop.out2 @ (segments[0] @ unit)[:n]

            # Both DAC segments, each ending where a DAC takes its new level
            carried = [segments[0] @ hold, segments[0] @ unit]
            constant = np.zeros(width)
            for segment, which in ((1, order[0]), (2, order[1])):
                carried = [segments[segment] @ hold @ part for part in carried] + [segments[segment] @ unit]
                constant = segments[segment] @ hold @ constant
                if case < 2:
                    keep = np.eye(width)
                    keep[n + which, n + which] = 0.0
                    carried = [keep @ part for part in carried]
                    constant = keep @ constant
                    constant[n + which] = levels[which][1 - case]
            steps.append(carried[0])
            self.step_inputs[case] = carried[1:]
            self.step_levels[case] = constant

            # Last segment to the next edge
            lasts.append(segments[3] @ hold)
            self.last_input[case] = segments[3] @ unit

        self.sample = np.array(samples).T
        self.steps = np.concatenate([m.T for m in steps], axis=1)
        self.step_inputs = self.step_inputs.transpose(1, 0, 2).reshape(3, 3 * width)
        self.step_levels = self.step_levels.reshape(3 * width)
        self.last = np.concatenate([m.T for m in lasts], axis=1)
        self.last_input = self.last_input.reshape(3 * width)
        self.powers = np.concatenate([np.linalg.matrix_power(loop.matrix.T, order) for order in range(1, 7)], axis=1)


def error_curve(table):
    """Output levels and errors of a DC transfer table, extended by its end slopes, for np.interp."""
    if not table:
        return np.array([-1.0, 1.0]), np.zeros(2)
    levels, errors = (np.asarray(column, dtype=float) for column in table)
    reach = 100.0
    low = errors[0] - reach * (errors[1] - errors[0]) / (levels[1] - levels[0])
    high = errors[-1] + reach * (errors[-1] - errors[-2]) / (levels[-1] - levels[-2])
    return np.concatenate([[levels[0] - reach], levels, [levels[-1] + reach]]), np.concatenate([[low], errors, [high]])


def simulate(blocks, clocks, amplitudes=(0.0,), frequency=0.0, starts=None, noisy=None, seed=SEED, phase=0.0, release=None, trace=False):
    """Bitstreams of a batch of runs that share the loop and differ in input amplitude, start and noise.

    amplitudes are in DAC units and frequency in cycles per clock; the input
    drops to zero at clock release if one is given. Clock edge k sits k + 1/2
    clocks after the start of the run, and bit k is dout half a clock before
    edge k. noisy[r] switches thermal noise and clock jitter on in run r. With
    trace, y1 and y2 are kept at each edge.
    """
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    runs = len(amplitudes)
    if clocks < 2:
        raise ModelError(f"a run needs at least 2 clocks, got {clocks}")
    if not np.all(np.isfinite(amplitudes)) or not math.isfinite(frequency):
        raise ModelError("the input amplitude and frequency must be finite")
    starts = [Start()] * runs if starts is None else list(starts)
    noisy = np.zeros(runs, dtype=bool) if noisy is None else np.asarray(noisy, dtype=bool)
    if len(starts) != runs or len(noisy) != runs:
        raise ModelError("every run needs one amplitude, one start and one noise switch")

    b = blocks
    loop = Loop(b)
    n = loop.states
    width = len(loop.matrix)
    generator = np.random.default_rng(seed)
    sigma1 = math.sqrt(b.noise1_v2_hz * b.clock_hz / 2) / b.vdd
    sigma2 = math.sqrt(b.noise2_v2_hz * b.clock_hz / 2) / b.vdd
    sigma_edge = b.jitter_s * b.clock_hz
    noise1 = generator.normal(0.0, 1.0, (clocks, runs)) * sigma1 * noisy
    noise2 = generator.normal(0.0, 1.0, (clocks, runs)) * sigma2 * noisy
    edges = generator.normal(0.0, 1.0, (clocks + 1, runs)) * sigma_edge * noisy
    maps = ClockMaps(loop)

    x = np.array([loop.state(start) for start in starts])
    x[:, n + U] = 0.0
    dout = np.array([start.dout for start in starts])
    held = np.array([start.decision for start in starts])
    bits = np.empty((runs, clocks), dtype=np.int8)
    bits[:, 0] = dout
    outputs = np.stack([loop.out1, loop.out2], axis=1)
    levels = np.empty((2, runs, clocks))
    rows = np.arange(runs)
    jittered = bool(np.any(edges != 0))
    curve1, curve2 = error_curve(b.error1), error_curve(b.error2)
    silent = not np.any(amplitudes)
    silence = np.zeros((runs, 4))
    edge_times = np.arange(clocks)[:, None] + 0.5 + edges[:-1]
    shifts = np.diff(edges, axis=0)
    if b.regeneration:
        # The comparator resets when the clock falls, so a decision whose regeneration
        # outlasts the high phase, at an overdrive below this, is lost
        least_overdrive = math.exp(-(0.5 - b.sample_delay - b.regeneration[0]) / b.regeneration[1]) / b.vdd

    def hold_errors(x, y):
        x[:, n + ERROR1] = np.interp(y[:, 0], *curve1)
        x[:, n + ERROR2] = np.interp(y[:, 1], *curve2)

    def inputs_at(midpoints):
        if silent:
            return silence
        u = amplitudes[:, None] * np.sin(2 * np.pi * frequency * midpoints + phase)
        return u if release is None else u * (midpoints < release)

    # Run the half clock before the first edge
    x[:, n + NOISE1] = noise1[0]
    x[:, n + NOISE2] = noise2[0]
    first_levels = x[:, :n] @ outputs
    hold_errors(x, first_levels)
    first_steps = np.array([loop.transition(0.5 + edge) for edge in edges[0]])
    x[:, n + U] = inputs_at((0.5 + edges[0])[:, None] / 2)[:, 0]
    x = np.einsum("rij,rj->ri", first_steps, x)

    for k in range(clocks - 1):
        y = x[:, :n] @ outputs
        levels[:, :, k] = y.T
        edge = edge_times[k]
        shift = shifts[k]
        case = CASE_OF_STEP[(held - dout + 2) // 2]
        dout = held
        x[:, n + NOISE1] = noise1[k + 1]
        x[:, n + NOISE2] = noise2[k + 1]
        hold_errors(x, y)
        midpoints = edge[:, None] + maps.midpoints[case]
        midpoints[:, 3] += shift / 2
        u = inputs_at(midpoints)

        # Sample y2 with the comparator
        y2 = (x @ maps.sample)[rows, case] + u[:, 0] * maps.sample_input[case]
        threshold = b.offset - held * b.hysteresis / 2
        decision = np.where(y2 > threshold, 1, -1)
        if b.regeneration:
            decision = np.where(np.abs(y2 - threshold) < least_overdrive, held, decision)
        held = decision

        # Step the two DACs in their order, as one map from the edge
        x = (x @ maps.steps + u[:, :3] @ maps.step_inputs + maps.step_levels).reshape(runs, 3, width)[rows, case]

        # Run to the next edge, which jitter moves
        if jittered:
            # Apply exp(M shift) as six Taylor terms, within 1e-9 for the shifts of 10 ps of jitter
            powers = shift[:, None] ** TAYLOR_ORDERS / TAYLOR_FACTORIALS
            x = x + np.einsum("rk,rkw->rw", powers, (x @ maps.powers).reshape(runs, 6, width))
        x = (x @ maps.last + u[:, 3:4] * maps.last_input).reshape(runs, 3, width)[rows, case]
        bits[:, k + 1] = dout
    levels[:, :, -1] = (x[:, :n] @ outputs).T

    # Peaks after the first edge, and any level outside the op-amp tables
    peak1 = np.max(np.abs(levels[0, :, 1:]), axis=1)
    peak2 = np.max(np.abs(levels[1, :, 1:]), axis=1)
    table_ends = [(t[0][0], t[0][-1]) if t else (-np.inf, np.inf) for t in (b.error1, b.error2)]
    used = np.concatenate([first_levels.T[:, :, None], levels[:, :, :-1]], axis=2)
    outside = np.zeros(runs, dtype=bool)
    for which, (low, high) in enumerate(table_ends):
        outside |= np.any((used[which] < low) | (used[which] > high), axis=1)
    return Run(bits=bits, y1_peak=peak1, y2_peak=peak2, outside_tables=outside, traced=levels if trace else None)


def carrier_hz(blocks, start=Start(), clocks=LAST_CLOCK - START_CLOCK):
    """Zero-input carrier from a start, over the whole run, noiseless."""
    run = simulate(blocks, clocks + 1, starts=[start])
    return measure.carrier_hz(run.bits[0, :clocks], blocks.clock_hz)


def amplitude_dac(dbfs, blocks):
    return measure.FULL_SCALE_V * 10 ** (dbfs / 20.0) / blocks.vdd


def sweep(blocks, amplitudes_dbfs=AMPLITUDES_DBFS, record=RECORD_CLOCKS, settle=SETTLE_CLOCKS, cycles=None, noise=True, seed=SEED):
    """SNDR at each amplitude, noiseless and, if asked, with noise and jitter, in one batch."""
    cycles = cycles if cycles is not None else max(5, SIGNAL_CYCLES * record // RECORD_CLOCKS)
    amplitudes = [amplitude_dac(level, blocks) for level in amplitudes_dbfs]
    configurations = [False, True] if noise else [False]
    batch = [(level, amplitude, switch) for switch in configurations for level, amplitude in zip(amplitudes_dbfs, amplitudes)]
    run = simulate(blocks, settle + record, [a for _, a, _ in batch], cycles / record, noisy=[s for _, _, s in batch], seed=seed)
    results = []
    for row, (level, _, switch) in enumerate(batch):
        found = measure.sndr(run.bits[row, settle:].astype(float), signal_bin=cycles, clock_hz=blocks.clock_hz)
        transitions = np.count_nonzero(np.diff(run.bits[row, settle:])) / record
        results.append({"dbfs": level, "noisy": switch, "sndr_db": found.sndr_db, "y1_peak": run.y1_peak[row],
                        "y2_peak": run.y2_peak[row], "outside_tables": bool(run.outside_tables[row]), "transitions": transitions})
    return results


def peak(results):
    """The result of highest SNDR."""
    if not results:
        raise ModelError("no SNDR results to choose from")
    return max(results, key=lambda result: result["sndr_db"])


def sine_power(dbfs):
    return measure.FULL_SCALE_V**2 / 2 * 10 ** (dbfs / 10)


def thermal_snr_db(blocks, dbfs=0.0, band_hz=measure.BAND_HZ):
    """A sine at dbfs against the in-band noise referred to the input, an estimate from .noise."""
    power = blocks.noise1_v2_hz * band_hz
    return math.inf if power == 0 else 10 * math.log10(sine_power(dbfs) / power)


def jitter_snr_db(blocks, transitions, dbfs=0.0, band_hz=measure.BAND_HZ):
    """A sine at dbfs against the charge error of jittered outer DAC edges, referred to the input."""
    step = (blocks.outer_high + blocks.outer_low) * blocks.vdd * blocks.c_outer / blocks.c_input
    variance = transitions * (step * blocks.jitter_s * blocks.clock_hz) ** 2
    power = variance * 2 * band_hz / blocks.clock_hz
    return math.inf if power == 0 else 10 * math.log10(sine_power(dbfs) / power)


def combined_db(*parts):
    total = sum(10 ** (-part / 10) for part in parts if math.isfinite(part))
    return math.inf if total == 0 else -10 * math.log10(total)


# Block characterisation on transistors

DECKS = ("integrators", "opamp_transfer", "comparator_delay", "idle_state")


def prepare_deck(deck, header, netlist, top, folder):
    """The deck with the run's models and cells in place of its own, written into the run folder."""
    deck = Path(deck)
    if not deck.is_file():
        raise ModelError(f"no deck at {deck}")
    target = Path(folder) / deck.name
    target.write_text(corner_deck(deck, Path(header).resolve(), Path(netlist).resolve(), Path(top).resolve()))
    return target


def ngspice(folder, deck, what):
    log = Path(folder) / (Path(deck).stem + ".log")
    print(f"running {what}", flush=True)
    done = subprocess.run(["ngspice", "-b", "-o", log.name, Path(deck).name], cwd=folder)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "no such" in line.lower()]
    if done.returncode != 0 or errors:
        raise ModelError(f"ngspice failed on {Path(deck).name} (exit {done.returncode}): {'; '.join(errors[:3])}")
    times = [line.strip() for line in text.splitlines() if "analysis time" in line.lower()]
    if times:
        print(f"  {times[-1]}", flush=True)
    return text


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no table at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name} is not a table of numbers: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 1:
        raise ModelError(f"{path.name} has shape {table.shape}, {columns} columns expected")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path.name} holds values that are not finite")
    return table


def elements(top, netlist):
    """Geometry of Rin, Rd1, R2, Rd2, C1 and C2 from the netlists."""
    wanted = {"rin": ("thimod_modulator", "xrin_p"), "c1": ("thimod_modulator", "xc1_p"), "r2": ("thimod_modulator", "xr2_p"),
              "c2": ("thimod_modulator", "xc2_p"), "rd1": ("thimod_dac", "xrd1p"), "rd2": ("thimod_dac", "xrd2p")}
    found = {}
    for path in (top, netlist):
        subcircuit = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split("$")[0].split()
            if words[:1] == [".subckt"]:
                subcircuit = words[1]
            for name, (cell, instance) in wanted.items():
                if subcircuit == cell and words[:1] == [instance]:
                    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
                    sizes = dict(word.split("=", 1) for word in words if "=" in word)
                    if model is None or "w" not in sizes or "l" not in sizes:
                        raise ModelError(f"{instance} of {cell} has no kit device with w and l")
                    found[name] = (model, float(sizes["w"]), float(sizes["l"]))
    missing = set(wanted) - set(found)
    if missing:
        raise ModelError(f"the netlists hold no {', '.join(sorted(missing))}")
    return found


def element_deck(found, header, folder):
    """A deck that measures each element at the run's corner."""
    lines = ["Thimod loop elements at the corner", f".include {Path(header).resolve()}"]
    names = sorted(found)
    for name in names:
        model, width, length = found[name]
        if "res" in model:
            lines += [f"v{name} {name}_a 0 dc 0.1 ac 0", f"x{name} {name}_a 0 0 {model} w={width} l={length}"]
        else:
            lines += [f"v{name} {name}_a 0 dc 0 ac 1", f"x{name} {name}_a 0 {model} w={width} l={length}"]
    resistors = [name for name in names if "res" in found[name][0]]
    capacitors = [name for name in names if name not in resistors]
    lines += [".control", "set num_threads=1", "op"]
    for name in resistors:
        lines += [f"let {name}_value = -0.1/i(v{name})", f"echo \"{name} $&{name}_value\" >> elements.txt"]
    lines += ["ac lin 1 1meg 1meg"]
    for name in capacitors:
        lines += [f"let {name}_value = abs(imag(-i(v{name})))/(2*pi*1e6)", f"echo \"{name} $&{name}_value\" >> elements.txt"]
    lines += [".endc", ".end"]
    deck = Path(folder) / "elements.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def read_values(path, names):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no values at {path}")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path.name}: cannot read {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path.name}: {words[1]!r} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{path.name} holds no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) and values[name] > 0 for name in names):
        raise ModelError(f"{path.name} holds a value that is not positive: {values}")
    return values


def fit_shape(frequency, shape, clock_hz, low_hz=2e6, high_hz=1e9, iterations=6):
    """(a0, a1, b1, b2) of G(s) = (b2 s^2 + b1 s + a0) / (s^2 + a1 s + a0), s in radians per clock.

    Sanathanan and Koerner's iteration of a linear least-squares fit, with G(0) = 1.
    """
    chosen = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(chosen) < 8:
        raise ModelError(f"the AC table has {np.count_nonzero(chosen)} points between {low_hz:.3g} and {high_hz:.3g} Hz")
    s = 2j * np.pi * frequency[chosen] / clock_hz
    g = shape[chosen]
    if not np.all(np.isfinite(g)):
        raise ModelError("the integrator's AC response holds values that are not finite")

    # Fit (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), weighted by the last denominator
    denominator = np.ones_like(s)
    for _ in range(iterations):
        columns = np.array([s, s**2, -g * s, -g * s**2]).T / denominator[:, None]
        target = (g - 1.0) / denominator
        solution, *_ = np.linalg.lstsq(np.vstack([columns.real, columns.imag]), np.concatenate([target.real, target.imag]), rcond=None)
        n1, n2, d1, d2 = solution
        denominator = 1 + d1 * s + d2 * s**2
    if not (d1 > 0 and d2 > 0):
        raise ModelError(f"the integrator's shape fits to poles that are not stable (d1 {d1:.3g}, d2 {d2:.3g})")
    fitted = (1 + n1 * s + n2 * s**2) / denominator
    misfit = float(np.max(np.abs(fitted - g) / np.abs(g)))
    return (float(1 / d2), float(d1 / d2), float(n1 / d2), float(n2 / d2)), misfit


def shape_roots(shape, clock_hz):
    """Poles and zeros of a shape in MHz, negative in the left half-plane."""
    a0, a1, b1, b2 = shape
    poles = np.roots([1.0, a1, a0]) * clock_hz / (2 * np.pi) / 1e6
    zeros = np.roots([b2, b1, a0]) * clock_hz / (2 * np.pi) / 1e6 if b2 or b1 else np.array([])
    return poles, zeros


def band_average(frequency, density, band_hz=measure.BAND_HZ):
    chosen = frequency <= band_hz * 1.0001
    if np.count_nonzero(chosen) < 3:
        raise ModelError("the noise table has fewer than three points in the band")
    f, d = frequency[chosen], density[chosen]
    return float(np.sum((d[1:] + d[:-1]) / 2 * np.diff(f)) / (f[-1] - f[0]))


def error_table(output, error, vdd, target):
    """Error against output in DAC units, where the servo held the output within 1 mV."""
    held = np.abs(output - target) < 1e-3
    output, error = output[held] / vdd, error[held] / vdd
    if len(output) < 5 or np.any(np.diff(output) <= 0):
        raise ModelError("the op-amp transfer holds too few points, or its output does not rise with the target")
    middle = np.argmin(np.abs(output))
    slope = np.polyfit(output[max(0, middle - 3) : middle + 4], error[max(0, middle - 3) : middle + 4], 1)[0]
    if slope <= 0:
        raise ModelError("the op-amp's summing-node error falls as its output rises, so the integrator would not leak back")
    return (tuple(output), tuple(error)), 1.0 / slope


def crossings(time, values, level, rising):
    above = values > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def idle_figures(table, vdd, clock_hz):
    """Start at clock 100, transistor carrier, DAC edge times and levels, from the idle run."""
    period = 1.0 / clock_hz
    time = table[:, 0]
    columns = {name: table[:, 2 * k + 1] for k, name in enumerate(("vdd", "clk", "clk_buf", "dout", "decision", "y1", "y2", "outer", "inner"))}
    if time[-1] < LAST_CLOCK * period * 0.999:
        raise ModelError(f"the idle run ends at {time[-1] * 1e9:.1f} ns, before clock {LAST_CLOCK}")
    if abs(columns["vdd"][0] - vdd) > 0.01 * vdd:
        raise ModelError(f"the idle run's supply is {columns['vdd'][0]:.3f} V, not {vdd} V")

    # Read the state half a clock before edge 100
    at = START_CLOCK * period
    level = lambda name: float(np.interp(at, time, columns[name]))
    for name in ("dout", "decision"):
        if abs(level(name) - vdd / 2) < 0.3 * vdd:
            raise ModelError(f"{name} is {level(name):.3f} V at clock {START_CLOCK}, not a logic level")
    start = Start(y1=level("y1") / vdd, y2=level("y2") / vdd, dout=1 if level("dout") > vdd / 2 else -1,
                  decision=1 if level("decision") > vdd / 2 else -1)

    # Sample dout once a clock for the carrier
    samples = np.interp(np.arange(START_CLOCK, LAST_CLOCK) * period, time, columns["dout"])
    if np.any(np.abs(samples - vdd / 2) < 0.3 * vdd):
        raise ModelError("dout is not at a logic level at every clock of the idle run")
    bits = np.where(samples > vdd / 2, 1, -1)
    carrier = measure.carrier_hz(bits, clock_hz)

    # Time each DAC step by its charge, from the clock pin's edge
    edges = crossings(time, columns["clk"], vdd / 2, True)
    edges = edges[(edges > (START_CLOCK - 1) * period) & (edges < (LAST_CLOCK - 1) * period)]
    buffered = crossings(time, columns["clk_buf"], vdd / 2, True)
    sample_delays = [buffered[np.searchsorted(buffered, edge)] - edge for edge in edges]
    steps = {(name, sense): [] for name in ("outer", "inner") for sense in ("rise", "fall")}
    levels = {(name, sense): [] for name in ("outer", "inner") for sense in ("high", "low")}
    dout_delays = []
    for edge in edges:
        begin, end = edge, edge + 0.9 * period
        chosen = (time >= begin) & (time <= end)
        dout_before = np.interp(begin, time, columns["dout"]) > vdd / 2
        dout_after = np.interp(end, time, columns["dout"]) > vdd / 2
        for name in ("outer", "inner"):
            wave = columns[name]
            final = np.interp(end, time, wave)
            levels[(name, "high" if dout_after else "low")].append(abs(final) / vdd)
            if dout_before == dout_after:
                continue
            initial = np.interp(begin, time, wave)
            t = np.concatenate([[begin], time[chosen], [end]])
            v = np.concatenate([[initial], wave[chosen], [final]])
            remaining = (v - final) / (initial - final)
            steps[(name, "rise" if dout_after else "fall")].append(float(np.sum((remaining[1:] + remaining[:-1]) / 2 * np.diff(t))))
        if dout_before != dout_after:
            after = crossings(time[chosen], columns["dout"][chosen], vdd / 2, dout_after)
            if len(after):
                dout_delays.append(after[0] - edge)
    for key, found in list(steps.items()) + list(levels.items()):
        if len(found) < 5:
            raise ModelError(f"the idle run has {len(found)} DAC {key[0]} {key[1]} cases, too few to time or level")
    figures = {f"{name}_{sense}": float(np.mean(found)) / period for (name, sense), found in steps.items()}
    figures.update({f"{name}_{sense}": float(np.mean(found)) for (name, sense), found in levels.items()})
    figures["sample_delay"] = float(np.mean(sample_delays)) / period
    return start, carrier, figures, float(np.min(dout_delays)), float(np.max(dout_delays))


def characterise(folder, header, netlist, top, decks, vdd, temperature):
    """Block figures of the run's corner or sample, and the transistor idle start and carrier."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    period = 1.0 / measure.CLOCK_HZ
    printed = {}

    # Elements at the corner
    found = elements(top, netlist)
    (folder / "elements.txt").unlink(missing_ok=True)
    ngspice(folder, element_deck(found, header, folder), "the loop elements")
    values = read_values(folder / "elements.txt", sorted(found))
    figures = {
        "vdd": vdd,
        "c_input": period / (values["rin"] * values["c1"]),
        "c_outer": period / (values["rd1"] * values["c1"]),
        "c_second": period / (values["r2"] * values["c2"]),
        "c_inner": period / (values["rd2"] * values["c2"]),
    }
    printed.update(rin_kohm=values["rin"] / 1e3, rd1_kohm=values["rd1"] / 1e3, r2_kohm=values["r2"] / 1e3, rd2_kohm=values["rd2"] / 1e3,
                   c1_pf=values["c1"] * 1e12, c2_pf=values["c2"] * 1e12)

    # Integrators in place
    deck = prepare_deck(decks / "integrators.sp", header, netlist, top, folder)
    ngspice(folder, deck, "the integrators in place (AC and noise)")
    ac = read_table(folder / "integrators_ac.txt", 6)
    frequency = ac[:, 0]
    h1 = ac[:, 1] + 1j * ac[:, 2]
    h2 = (ac[:, 4] + 1j * ac[:, 5]) / h1
    s = 2j * np.pi * frequency / measure.CLOCK_HZ
    figures["shape1"], misfit1 = fit_shape(frequency, h1 * s / figures["c_input"], measure.CLOCK_HZ)
    figures["shape2"], misfit2 = fit_shape(frequency, h2 * s / figures["c_second"], measure.CLOCK_HZ)
    gain_check = float(np.interp(1e6, frequency, np.abs(h1)) * 2 * np.pi * 1e6 / (figures["c_input"] * measure.CLOCK_HZ))
    printed.update(int1_shape_misfit_pct=100 * misfit1, int2_shape_misfit_pct=100 * misfit2, int1_gain_at_1mhz_ratio=gain_check)
    for k, name in ((1, "shape1"), (2, "shape2")):
        poles, zeros = shape_roots(figures[name], measure.CLOCK_HZ)
        print(f"integrator {k} output shape: poles {', '.join(f'{p:.1f}' for p in poles)} MHz, "
              f"zeros {', '.join(f'{z:.1f}' for z in zeros)} MHz (negative in the left half-plane)")
    noise1 = read_table(folder / "noise_y1.txt", 2)
    noise2 = read_table(folder / "noise_y2.txt", 2)
    resistor = read_table(folder / "noise_resistor.txt", 2)
    density1 = noise1[:, 1] ** 2
    own2 = np.maximum(noise2[:, 1] ** 2 - density1, 0.0) * np.abs(np.interp(noise2[:, 0], frequency, np.abs(h1))) ** 2
    figures["noise1_v2_hz"] = band_average(noise1[:, 0], density1)
    figures["noise2_v2_hz"] = band_average(noise2[:, 0], own2)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * values["rin"]
    ratio = float(np.median(resistor[:, 1] ** 2)) / thermal
    if not 0.5 < ratio < 2.0:
        raise ModelError(f"the poly resistor makes {ratio:.2f} times 4kTR of noise, so its model cannot size the thermal noise")
    resistors_only = 2 * 4 * BOLTZMANN * (temperature + 273.15) * (values["rin"] + values["rin"] ** 2 / values["rd1"])
    printed.update(int1_noise_nv_rthz=math.sqrt(figures["noise1_v2_hz"]) * 1e9, int2_noise_nv_rthz=math.sqrt(figures["noise2_v2_hz"]) * 1e9,
                   resistor_noise_ratio=ratio, resistor_noise_share_pct=100 * resistors_only / figures["noise1_v2_hz"])

    # Op-amps over the swing
    deck = prepare_deck(decks / "opamp_transfer.sp", header, netlist, top, folder)
    ngspice(folder, deck, "the op-amps' DC transfer over the swing")
    transfer = read_table(folder / "opamp_transfer.txt", 10)
    figures["error1"], gain1 = error_table(transfer[:, 1], transfer[:, 3], vdd, transfer[:, 9])
    figures["error2"], gain2 = error_table(transfer[:, 5], transfer[:, 7], vdd, transfer[:, 9])
    printed.update(opamp1_dc_gain_db=20 * math.log10(gain1), opamp2_dc_gain_db=20 * math.log10(gain2),
                   opamp1_offset_mv=float(np.interp(0.0, *figures["error1"])) * vdd * 1e3)

    # Comparator offset and hysteresis, then its delay from that threshold
    deck = prepare_deck(Path("benches/comparator_offset.sp"), header, netlist, top, folder)
    log = ngspice(folder, deck, "the comparator's offset and hysteresis")
    comparator = {}
    for name in ("comparator_offset_mv", "comparator_hysteresis_mv"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if not match:
            raise ModelError(f"the comparator offset deck printed no {name}")
        comparator[name] = float(match.group(1))
    figures["offset"] = comparator["comparator_offset_mv"] * 1e-3 / vdd
    figures["hysteresis"] = max(comparator["comparator_hysteresis_mv"], 0.0) * 1e-3 / vdd
    printed.update(comparator)
    (folder / "comparator_delay.txt").unlink(missing_ok=True)
    deck = prepare_deck(decks / "comparator_delay.sp", header, netlist, top, folder)
    threshold = comparator["comparator_offset_mv"] * 1e-3
    margin = (abs(comparator["comparator_hysteresis_mv"]) + 0.1) * 1e-3 / 2
    line = ".param overdrive=1m threshold=0 margin=0"
    if line not in deck.read_text():
        raise ModelError(f"{deck.name} has no line {line!r} to set the comparator's threshold in")
    deck.write_text(deck.read_text().replace(line, f".param overdrive=1m threshold={threshold:.6g} margin={margin:.6g}"))
    ngspice(folder, deck, "the comparator's delay against overdrive")
    delays = []
    for line in (folder / "comparator_delay.txt").read_text().split("\n") if (folder / "comparator_delay.txt").is_file() else []:
        words = line.split()
        if len(words) == 4 and words[0] == "overdrive_v" and words[2] == "delay_ns":
            delays.append((float(words[1]), float(words[3])))
    if len(delays) != 4 or not all(math.isfinite(d) and 0 < d < 10 for _, d in delays):
        raise ModelError(f"the comparator delay deck gave {delays}, four delays expected")
    slope, intercept = np.polyfit(np.log(1.0 / np.array([o for o, _ in delays])), [d for _, d in delays], 1)
    if slope <= 0:
        raise ModelError("the comparator's delay does not grow as its overdrive falls")
    figures["regeneration"] = (intercept * 1e-9 / period, slope * 1e-9 / period)
    printed.update(comparator_delay_1mv_ns=float(np.interp(1e-3, *zip(*delays))), comparator_regeneration_ps=slope * 1e3)

    # Idle run on transistors
    deck = prepare_deck(decks / "idle_state.sp", header, netlist, top, folder)
    ngspice(folder, deck, f"the modulator on transistors at zero input for {LAST_CLOCK} clocks")
    start, carrier, edges, least, greatest = idle_figures(read_table(folder / "idle_state.txt", 18), vdd, measure.CLOCK_HZ)
    figures.update(edges)
    printed.update(sample_delay_ns=edges["sample_delay"] * period * 1e9,
                   **{f"dac_{name}_ns": edges[name] * period * 1e9 for name in ("outer_rise", "outer_fall", "inner_rise", "inner_fall")},
                   dout_delay_min_ns=least * 1e9, dout_delay_max_ns=greatest * 1e9)
    figures["jitter_s"] = JITTER_S
    return Blocks.from_dict(figures), start, carrier, printed


def bench(arguments):
    from thimod import patterns, start_sweep
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise ModelError(f"no run folder at {folder!s:.200}")
    for path, what in ((arguments.netlist, "cell netlist"), (arguments.header, "model header"), (arguments.top, "top level")):
        if not path or not Path(path).is_file():
            raise ModelError(f"no {what} at {path!s:.200}")
    vdd = supply(os.environ.get("SIGNOFF_VDD"))
    temperature = float_setting("SIGNOFF_TEMP", os.environ.get("SIGNOFF_TEMP"))
    blocks, start, transistor_carrier, printed = characterise(folder, arguments.header, arguments.netlist, arguments.top,
                                                              Path(arguments.decks), vdd, temperature)
    (folder / "blocks.json").write_text(json.dumps({"blocks": asdict(blocks), "start": asdict(start),
                                                    "transistor_carrier_hz": transistor_carrier}, indent=1))

    # Carrier from the transistor's own state at clock 100
    model_carrier = carrier_hz(blocks, start)
    error_pct = 100 * abs(model_carrier / transistor_carrier - 1)

    # Periodic patterns at zero input, then a seeded sweep of random starts
    print(f"enumerating the zero-input patterns of up to {patterns.MAX_PERIOD} clocks", flush=True)
    found = patterns.analyse(blocks, progress=lambda line: print(line, flush=True))
    (folder / "patterns.csv").write_text("\n".join(patterns.table_lines(found, vdd)) + "\n")
    print(f"sweeping {patterns.SWEEP_STARTS} random starts and the defined one over {patterns.SWEEP_CLOCKS} clocks with the circuit's noise and without, "
          f"carrier over the last {patterns.SWEEP_WINDOW}", flush=True)
    swept = patterns.sweep(blocks, corner=os.environ.get("SIGNOFF_CORNER") or "run")
    start_sweep.write(folder / "start_sweep.csv", start_sweep.FIELDS, swept,
                      [f"made by python3 -m thimod.model bench, {len(swept)} starts with seed {patterns.SEED}"])
    swept_hz = [float(row["carrier_mhz"]) * 1e6 if row["carrier_mhz"] else 0.0 for row in swept]
    pattern_low, pattern_high, surviving, outside = patterns.summary(found, swept_hz)
    lowest = swept[int(np.argmin(swept_hz))]

    # Amplitude sweep with and without noise
    print(f"sweeping {len(AMPLITUDES_DBFS)} amplitudes over {RECORD_CLOCKS} clocks, noiseless and with noise and jitter", flush=True)
    results = sweep(blocks, record=arguments.clocks)
    quiet = [r for r in results if not r["noisy"]]
    noisy = [r for r in results if r["noisy"]]
    for r in results:
        flag = " (outside the op-amp tables)" if r["outside_tables"] else ""
        print(f"  {r['dbfs']:6.1f} dBFS {'noise and jitter' if r['noisy'] else 'noiseless':16s} SNDR {r['sndr_db']:6.2f} dB, "
              f"y1 peak {r['y1_peak']:.3f}, y2 peak {r['y2_peak']:.3f} of VDD{flag}")
    best_quiet = peak(quiet)
    best = peak(noisy)
    thermal = thermal_snr_db(blocks)
    jitter = jitter_snr_db(blocks, best_quiet["transitions"])
    level = best_quiet["dbfs"]
    predicted = combined_db(best_quiet["sndr_db"], thermal_snr_db(blocks, level), jitter_snr_db(blocks, best_quiet["transitions"], level))

    for name, value in printed.items():
        print(f"{name} = {value:.5g}")
    print(f"transistor_carrier_mhz = {transistor_carrier / 1e6:.4f}")
    print(f"carrier_mhz = {model_carrier / 1e6:.4f}")
    print(f"carrier_error_pct = {error_pct:.3f}")
    print(f"patterns_consistent = {len(found)}")
    print(f"patterns_surviving = {surviving}")
    print(f"patterns_outside_window = {outside}")
    print(f"sweep_carrier_min_mhz = {min(swept_hz) / 1e6:.4f}")
    print(f"sweep_carrier_max_mhz = {max(swept_hz) / 1e6:.4f}")
    print(f"sweep_outside_window = {sum(not patterns.WINDOW_HZ[0] <= c <= patterns.WINDOW_HZ[1] for c in swept_hz)}")
    print(f"sweep lowest start {lowest['start']}: y1 {lowest['y1_start_v']} V, y2 {lowest['y2_start_v']} V differential, "
          f"dout {lowest['dout_start']}, decision {lowest['decision_start']}")
    print(f"pattern_carrier_min_mhz = {pattern_low / 1e6:.4f}")
    print(f"pattern_carrier_max_mhz = {pattern_high / 1e6:.4f}")
    print("noise figures below are estimates from .noise, because ngspice devices are silent in transient")
    print(f"quantization_sndr_db = {best_quiet['sndr_db']:.3f}")
    print(f"thermal_snr_db = {thermal:.3f}")
    print(f"jitter_snr_db = {jitter:.3f}")
    print(f"quantization_peak_dbfs = {level:.1f}")
    print(f"predicted_sndr_db = {predicted:.3f}")
    print(f"peak_sndr_dbfs = {best['dbfs']:.1f}")
    print(f"peak_sndr_db = {best['sndr_db']:.3f}")
    print(f"python_cpu_s = {time.process_time():.1f}")
    simulators = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {simulators.ru_utime + simulators.ru_stime:.1f}")


def supply(text):
    value = float_setting("SIGNOFF_VDD", text)
    if not value > 0:
        raise ModelError(f"SIGNOFF_VDD is {text!r}, not a positive voltage")
    return value


def float_setting(name, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {text!r}, not finite")
    return value


def ideal_settings(arguments):
    """The ideal loop's blocks from the command line, refused before anything runs."""
    if not arguments.vdd > 0:
        raise ModelError(f"the supply must be positive, got {arguments.vdd} V")
    if arguments.noise_nv < 0:
        raise ModelError(f"the noise density must not be negative, got {arguments.noise_nv} nV per root hertz")
    blocks = ideal_blocks(rc=arguments.rc, delay=arguments.delay, vdd=arguments.vdd, outer=not arguments.inner_only,
                          offset_v=arguments.offset_mv * 1e-3, hysteresis_v=arguments.hysteresis_mv * 1e-3)
    if arguments.noise_nv:
        blocks = replace(blocks, noise1_v2_hz=(arguments.noise_nv * 1e-9) ** 2)
    return blocks


def ideal(arguments):
    blocks = ideal_settings(arguments)
    start = Start(y1=arguments.y1 / arguments.vdd, y2=arguments.y2 / arguments.vdd, dout=arguments.dout, decision=arguments.decision)
    if not 0 <= arguments.first < arguments.clocks:
        raise ModelError(f"the carrier window from clock {arguments.first} to {arguments.clocks} is empty")
    print(f"ideal loop, r = 2 pi {blocks.r_hz() / 1e6:.3f} MHz, DAC {arguments.delay} clocks after the edge, {arguments.clocks} clocks")

    # Collect every figure before printing any
    run = simulate(blocks, arguments.clocks + 1, starts=[start])
    bits = run.bits[0, : arguments.clocks]
    lengths, counts = np.unique(run_lengths(bits[arguments.first :]), return_counts=True)
    figures = [("carrier_mhz", measure.carrier_hz(bits[arguments.first :], blocks.clock_hz) / 1e6)]
    if not arguments.inner_only:
        found = sweep(blocks, (arguments.dbfs,), record=arguments.clocks, noise=bool(arguments.noise_nv))
        figures.append(("sqnr_db", found[0]["sndr_db"]))
        if arguments.noise_nv:
            figures += [("sndr_with_noise_db", found[1]["sndr_db"]), ("thermal_snr_db", thermal_snr_db(blocks, arguments.dbfs))]
    print("runs = " + ", ".join(f"{length}:{count}" for length, count in zip(lengths, counts)))
    for name, value in figures:
        print(f"{name} = {value:.4f}")


def ideal_arguments(parser):
    parser.add_argument("--rc", type=finite, default=1.0, help="RC scale against nominal")
    parser.add_argument("--delay", type=finite, default=0.04, help="DAC step after the clock edge, clocks")
    parser.add_argument("--vdd", type=finite, default=1.8, help="supply, V")
    parser.add_argument("--offset-mv", type=finite, default=0.0, help="comparator offset, mV")
    parser.add_argument("--hysteresis-mv", type=finite, default=0.0, help="comparator hysteresis, mV")
    parser.add_argument("--inner-only", action="store_true", help="leave out the outer loop, so y2 is a pure integrator")
    parser.add_argument("--noise-nv", type=finite, default=0.0, help="white input noise, nV per root hertz, differential")


def read_blocks(path):
    """Blocks of a model bench run, from its blocks.json."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no blocks at {path}")
    try:
        saved = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise ModelError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(saved, dict) or "blocks" not in saved:
        raise ModelError(f"{path.name} holds no blocks")
    return Blocks.from_dict(saved["blocks"])


def pattern_table(arguments):
    from thimod import patterns
    blocks = read_blocks(arguments.blocks) if arguments.blocks else ideal_settings(arguments)
    longest = patterns.MAX_PERIOD if arguments.longest is None else arguments.longest
    noisy = blocks.noise1_v2_hz > 0 or blocks.noise2_v2_hz > 0 or blocks.jitter_s > 0
    print(f"patterns of up to {longest} clocks, {'with' if noisy else 'without'} the blocks' noise", flush=True)

    # Collect every figure before printing any
    found = patterns.analyse(blocks, max_period=longest, noise=noisy, progress=lambda line: print(line, flush=True))
    lines = patterns.table_lines(found, blocks.vdd)
    low, high, surviving, outside = patterns.summary(found)
    if arguments.output:
        Path(arguments.output).write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    print(f"patterns_surviving = {surviving}")
    print(f"patterns_outside_window = {outside}")
    print(f"pattern_carrier_min_mhz = {low / 1e6:.4f}")
    print(f"pattern_carrier_max_mhz = {high / 1e6:.4f}")


def count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 64:
        raise argparse.ArgumentTypeError(f"{value} clocks are too few")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimod.model")
    commands = parser.add_subparsers(dest="mode", required=True)
    run = commands.add_parser("bench", help="characterise the blocks at the run's corner and run the loop model")
    run.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR)")
    run.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cell netlist (default $SIGNOFF_NETLIST)")
    run.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header (default $SIGNOFF_HEADER)")
    run.add_argument("--top", default="cells/thimod_modulator.spice", help="top-level netlist")
    run.add_argument("--decks", default="benches/model", help="folder of the characterisation decks")
    run.add_argument("--clocks", type=count, default=RECORD_CLOCKS, help="clocks of each SNDR record")
    loop = commands.add_parser("ideal", help="the ideal loop: infinite gain, no poles, no noise")
    ideal_arguments(loop)
    loop.add_argument("--y1", type=finite, default=0.0, help="starting y1, V differential")
    loop.add_argument("--y2", type=finite, default=0.0, help="starting y2, V differential")
    loop.add_argument("--dout", type=level, default=1, help="starting flip-flop output")
    loop.add_argument("--decision", type=level, default=1, help="starting comparator decision")
    loop.add_argument("--clocks", type=count, default=4096, help="clocks of the carrier run and of the SQNR record")
    loop.add_argument("--first", type=int, default=100, help="first clock of the carrier window")
    loop.add_argument("--dbfs", type=finite, default=-3.0, help="sine level for the SQNR")
    table = commands.add_parser("patterns", help="the zero-input patterns of a model run's blocks or of the ideal loop")
    table.add_argument("--blocks", default=None, help="blocks.json of a model bench run (default: the ideal loop)")
    ideal_arguments(table)
    table.add_argument("--longest", type=int, default=None, help="longest period enumerated, clocks (default 24)")
    table.add_argument("--output", default=None, help="CSV file for the pattern table")
    arguments = parser.parse_args(argv)
    try:
        {"bench": bench, "ideal": ideal, "patterns": pattern_table}[arguments.mode](arguments)
    except (ModelError, measure.BitstreamError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # Run the package's own module, so that its errors are the ones that thimod.patterns raises
    from thimod.model import main as package_main

    sys.exit(package_main())
