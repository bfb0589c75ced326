"""Carrier patterns of the clocked loop

At zero input the loop settles into a limit cycle whose runs of equal output
bits last whole clocks. A periodic pattern of P clocks holds as many high
clocks as low ones, because the first integrator's charge must balance over
a period. For each such pattern up to MAX_PERIOD clocks the clocked map of
the loop (the model's state equations with the blocks' output shapes, DAC
edge times and levels, sampling instant, offset and hysteresis) is solved
for its periodic orbit:

    w[k+1] = M(b[k], b[k+1]) w[k],   w = (states, u, 1),   w[P] = w[0]

The op-amps' DC error is left out of the solve, so both integrators are pure
and the orbit is a family along the second integrator's level. The range of
that level in which every comparator sample has the sign that the pattern
needs is the pattern's margin, and u is the DC input that balances the first
integrator over a period (zero for symmetric DAC edges).

The full model (op-amp tables, output shapes, regeneration) does not hold
that family exactly: the op-amps' finite gain pins the second integrator's
level, and the loop holds a pattern by a run one clock longer or shorter now
and then. So each consistent pattern is started at SCAN_POINTS levels across
its margin and run noiseless, and it reads stable if any of those runs holds
its carrier within HOLD_TOLERANCE over the last CHECK_CLOCKS clocks. It
survives noise if one of NOISE_SEEDS seeded runs with the circuit's own input
noise and jitter holds its carrier over its second half. A pattern that
cannot start the model counts as surviving, so a consistent pattern is
dropped only when runs from its own orbit leave it.

The figures take the lowest and highest carrier over the surviving patterns,
every run started from an orbit (noiseless and noisy), and a seeded sweep of
random starts with the circuit's noise and without it (start_sweep), so that
a pattern the loop reaches from some start counts even where its orbit
analysis misses it. Without noise the loop can dwell on a pattern for
hundreds of clocks that noise breaks up, and the transistor benches are
noiseless, so the noiseless sweep counts as well.
"""

from collections import Counter
from dataclasses import dataclass, replace

import numpy as np

from thimod import measure, start_sweep
from thimod.clocked import run_lengths
from thimod.model import INNER, OUTER, U, Loop, ModelError, Start, simulate

MAX_PERIOD = 24
WINDOW_HZ = (10.5e6, 16.0e6)
SEED = 20261221
SETTLE_CLOCKS = 600
CHECK_CLOCKS = 400
NOISE_CLOCKS = 2000
NOISE_SEEDS = 4
SCAN_POINTS = 7
SCAN_REACH = 0.9
HOLD_TOLERANCE = 0.01
HOLD_SHARE = 0.9
MARGIN = 1e-6
SWEEP_STARTS = 200
SWEEP_CLOCKS = 2000
SWEEP_WINDOW = 1000


@dataclass(frozen=True)
class Pattern:
    bits: tuple
    carrier_hz: float
    margin: float
    input_needed: float
    stable: bool
    survives_noise: bool
    tried: bool = True
    reached_hz: tuple = ()
    scanned_hz: tuple = ()

    @property
    def runs(self):
        return run_lengths_periodic(self.bits)

    @property
    def survives(self):
        return self.stable and self.survives_noise


def run_lengths_periodic(bits):
    """Run lengths of a periodic pattern, from its first rising edge."""
    bits = np.asarray(bits)
    rising = np.flatnonzero((bits > 0) & (np.roll(bits, 1) < 0))
    if len(rising) == 0:
        return ()
    rotated = np.roll(bits, -rising[0])
    changes = np.flatnonzero(rotated != np.roll(rotated, 1))
    return tuple(int(x) for x in np.diff(np.append(changes, len(bits))))


def balanced_patterns(period):
    """Every primitive pattern of period clocks with equal high and low counts, one rotation each, as +-1 rows."""
    if period % 2 or period < 2:
        return np.zeros((0, period), dtype=np.int8)
    codes = np.arange(1 << period, dtype=np.int64)
    codes = codes[np.bitwise_count(codes) == period // 2]

    # Keep the least rotation of each necklace, and only necklaces of exactly this period
    mask = (1 << period) - 1
    least = codes.copy()
    repeats = np.zeros(len(codes), dtype=bool)
    for shift in range(1, period):
        rotated = ((codes << shift) | (codes >> (period - shift))) & mask
        least = np.minimum(least, rotated)
        repeats |= rotated == codes
    codes = codes[(least == codes) & ~repeats]
    bits = ((codes[:, None] >> np.arange(period - 1, -1, -1)) & 1).astype(np.int8)
    return 2 * bits - 1


def pure_run_margin(blocks, length):
    """Margin of the pattern of length clocks high and length low, negative where it is not consistent."""
    if not 1 <= length <= MAX_PERIOD // 2:
        raise ModelError(f"a pure run of {length} clocks is outside 1 to {MAX_PERIOD // 2}")
    _, _, _, margin, _ = orbits(blocks, np.array([[1] * length + [-1] * length]))
    return float(margin[0])


def pure_run_rule(blocks, length, delay):
    """Where the zero crossing of a pure run falls, as N/2 - td - a N^2 clocks; consistent from 1 up to 2.

    The outer loop delays y2's crossing by c_outer c_second N^2 / (8 c_inner)
    clocks, so the term grows with the run and the next run length always
    moves the crossing by less than half a clock. The rule is first order in
    the lag and reads a few hundredths of a clock off the solved orbit where
    the outer loop is strong.
    """
    lag = blocks.c_outer * blocks.c_second / (8 * blocks.c_inner)
    return length / 2 - delay - lag * length**2


def edge_map(blocks, loop, old, new, end=1.0):
    """Affine map from an edge to end clocks after it, and the comparator's sample row.

    Both act on w = (states, u, 1). old and new are the flip-flop output
    before and after the edge, 0 for low and 1 for high.
    """
    b = blocks
    n = loop.states
    size = n + 2
    levels = {OUTER: (-b.outer_low, b.outer_high), INNER: (-b.inner_low, b.inner_high)}

    # Segment times as in the clocked model
    if new < old:
        outer, inner = b.outer_fall, b.inner_fall
    else:
        outer, inner = b.outer_rise, b.inner_rise
    first, second = sorted((outer, inner))
    if second > end and new != old:
        raise ModelError(f"the DAC steps {second:.3f} clocks after the edge, past the {end:.2f} clocks of the map")
    order = (OUTER, INNER) if outer <= inner else (INNER, OUTER)

    # Embed w into the augmented state with the old DAC levels
    x = np.zeros((len(loop.matrix), size))
    x[:n, :n] = np.eye(n)
    x[n + U, n] = 1.0
    for which in (OUTER, INNER):
        x[n + which, n + 1] = levels[which][old]

    # Sample, then step the DACs in their order
    x = loop.transition(b.sample_delay) @ x
    sample = loop.out2 @ x[:n]
    x = loop.transition(first - b.sample_delay) @ x
    for which, begin, finish in ((order[0], first, second), (order[1], second, end)):
        x[n + which] = 0.0
        x[n + which, n + 1] = levels[which][new]
        x = loop.transition(finish - begin) @ x

    result = np.eye(size)
    result[:n] = x[:n]
    return result, sample


def clock_maps(blocks):
    """Maps over one clock and sample rows, indexed [old][new]."""
    loop = Loop(blocks)
    size = loop.states + 2
    maps = np.zeros((2, 2, size, size))
    samples = np.zeros((2, 2, size))
    for old in (0, 1):
        for new in (0, 1):
            maps[old, new], samples[old, new] = edge_map(blocks, loop, old, new)
    return loop, maps, samples


def neutral_direction(loop):
    """The second integrator's level with its output shape at rest, which a clock map leaves unchanged."""
    b = loop.blocks
    direction = np.zeros(loop.states)
    direction[loop.index["s2"]] = 1.0
    if b.shape2:
        direction[loop.index["q2a"]] = 1.0 / b.shape2[0]
    return direction


def orbits(blocks, patterns):
    """Orbit, per-edge comparator samples and margin of each pattern (rows of +-1)."""
    loop, maps, sample_rows = clock_maps(blocks)
    n = loop.states
    size = n + 2
    count, period = patterns.shape
    index = (patterns > 0).astype(int)

    # Map over the whole period
    total = np.broadcast_to(np.eye(size), (count, size, size)).copy()
    for k in range(period):
        total = maps[index[:, k], index[:, (k + 1) % period]] @ total

    # Periodic states and the balancing input, with the second integrator's level held at zero
    neutral = neutral_direction(loop)
    keep = [k for k in range(n) if k != loop.index["s2"]]
    system = total[:, :n, :n] - np.eye(n)
    unknown_columns = np.concatenate([system[:, :, keep], total[:, :n, n : n + 1]], axis=2)
    constant = -total[:, :n, n + 1]
    try:
        solution = np.linalg.solve(unknown_columns, constant[:, :, None])[:, :, 0]
    except np.linalg.LinAlgError:
        # A singular system in the batch: least squares for every pattern, judged by the residual below
        solution = np.einsum("pij,pj->pi", np.linalg.pinv(unknown_columns), constant)
    residual = np.einsum("pij,pj->pi", unknown_columns, solution) - constant
    w = np.zeros((count, size))
    w[:, keep] = solution[:, : n - 1]
    w[:, n] = solution[:, n - 1]
    w[:, n + 1] = 1.0

    # Comparator samples along the orbit
    samples = np.zeros((count, period))
    states = np.zeros((count, period, size))
    for k in range(period):
        states[:, k] = w
        old, new = index[:, k], index[:, (k + 1) % period]
        samples[:, k] = np.einsum("pi,pi->p", sample_rows[old, new], w)
        w = np.einsum("pij,pj->pi", maps[old, new], w)

    # Offset of the second integrator that puts every sample on its side
    b = blocks
    held = patterns[:, (np.arange(period) + 1) % period]
    wanted = patterns[:, (np.arange(period) + 2) % period]
    threshold = b.offset - held * b.hysteresis / 2
    bound = threshold - samples
    lower = np.where(wanted > 0, bound, -np.inf).max(axis=1)
    upper = np.where(wanted < 0, bound, np.inf).min(axis=1)
    shift = np.where(np.isfinite(lower) & np.isfinite(upper), (lower + upper) / 2, 0.0)
    margin = (upper - lower) / 2
    solved = np.max(np.abs(residual), axis=1) < 1e-9
    margin = np.where(solved, margin, -np.inf)

    # Decisions that regenerate too late keep the held one
    if b.regeneration:
        overdrive = np.maximum(np.abs(samples + shift[:, None] - threshold) * b.vdd, 1e-30)
        late = b.sample_delay + b.regeneration[0] + b.regeneration[1] * np.log(1.0 / overdrive) > 0.5
        margin = np.where(np.any(late & (wanted != held), axis=1), -np.inf, margin)

    states[:, :, :n] += shift[:, None, None] * neutral
    return loop, states, samples + shift[:, None], margin, solution[:, n - 1]


def mid_clock_start(blocks, loop, states, bits):
    """Model start half a clock after an edge of a pattern's orbit, or None where no such point can start the model.

    The model starts half a clock before its first edge with the DAC at rest.
    An edge at which the flip-flop output holds is chosen where the pattern
    has one, otherwise an edge whose DAC steps come before the middle of the
    clock. The start holds each output shape at rest, which the orbit nearly
    is by then.
    """
    period = len(bits)
    holds = [k for k in range(period) if bits[k] == bits[(k + 1) % period]]
    k = holds[0] if holds else 0
    old, new = int(bits[k] > 0), int(bits[(k + 1) % period] > 0)
    try:
        half, _ = edge_map(blocks, loop, old, new, end=0.5)
    except ModelError:
        return None
    w = half @ states[k]
    n = loop.states
    return Start(y1=float(loop.out1 @ w[:n]), y2=float(loop.out2 @ w[:n]), dout=int(bits[(k + 1) % period]),
                 decision=int(bits[(k + 2) % period]))


def follows(bits, pattern):
    """Share of clocks whose bit matches the pattern at its best rotation."""
    bits = np.asarray(bits)
    period = len(pattern)
    best = 0.0
    for shift in range(period):
        expected = np.resize(np.roll(pattern, -shift), len(bits))
        best = max(best, float(np.mean(bits == expected)))
    return best


def pattern_carrier_hz(bits, clock_hz):
    bits = np.asarray(bits)
    rising = np.count_nonzero((bits > 0) & (np.roll(bits, 1) < 0))
    return clock_hz * rising / len(bits)


def holds(bits, pattern, clock_hz):
    """Whether a window of bits runs the pattern: its carrier within HOLD_TOLERANCE of the pattern's, and
    runs of the pattern's lengths in the pattern's shares (their histograms overlap by at least HOLD_SHARE)."""
    wanted = pattern_carrier_hz(pattern, clock_hz)
    try:
        carrier = measure.carrier_hz(bits, clock_hz)
    except measure.BitstreamError:
        return False
    if abs(carrier - wanted) > HOLD_TOLERANCE * wanted:
        return False
    found = Counter(run_lengths(np.asarray(bits)))
    expected = Counter(run_lengths_periodic(pattern))
    total_found, total_expected = sum(found.values()), sum(expected.values())
    overlap = sum(min(found[length] / total_found, expected[length] / total_expected) for length in expected)
    return overlap >= HOLD_SHARE


def window_carrier_hz(bits, clock_hz):
    """Carrier of a window, 0 where the loop stopped oscillating (fewer than three rising edges)."""
    try:
        return measure.carrier_hz(bits, clock_hz)
    except measure.BitstreamError:
        return 0.0


def analyse(blocks, max_period=MAX_PERIOD, seed=SEED, noise=True, progress=print):
    """Every consistent pattern up to max_period clocks, with its stability and whether it survives noise."""
    if not 2 <= max_period <= 26:
        raise ModelError(f"patterns of up to {max_period} clocks cannot be enumerated here (2 to 26)")
    if noise and not (blocks.noise1_v2_hz > 0 or blocks.noise2_v2_hz > 0 or blocks.jitter_s > 0):
        raise ModelError("the blocks carry no noise, so no pattern can be tried against it")
    found = []
    loop = Loop(blocks)
    neutral = neutral_direction(loop)
    n = loop.states
    for period in range(2, max_period + 1, 2):
        patterns = balanced_patterns(period)
        loop, states, _, margin, needed = orbits(blocks, patterns)
        chosen = np.flatnonzero(margin > MARGIN)
        found += [(patterns[row], states[row], float(margin[row]), float(needed[row])) for row in chosen]
        progress(f"  {period:2d} clocks: {len(patterns)} patterns, {len(chosen)} consistent")

    # Starts across each orbit's margin, the middle one first
    levels = np.concatenate([[0.0], np.linspace(-SCAN_REACH, SCAN_REACH, SCAN_POINTS)[np.arange(SCAN_POINTS) != SCAN_POINTS // 2]])
    scans = []
    for bits, states, margin, _ in found:
        starts = []
        for level in levels:
            shifted = states.copy()
            shifted[:, :n] += level * margin * neutral
            starts.append(mid_clock_start(blocks, loop, shifted, bits))
        scans.append([start for start in starts if start is not None])
    tried = np.array([bool(starts) for starts in scans], dtype=bool)

    # Noiseless runs from every level; a pattern is stable if one of them holds its carrier
    stable = np.zeros(len(found), dtype=bool)
    scanned = [[] for _ in found]
    batch = [start for starts in scans for start in starts]
    owners = [k for k, starts in enumerate(scans) for _ in starts]
    if batch:
        progress(f"  running {len(batch)} noiseless starts across the orbits' margins over {SETTLE_CLOCKS + CHECK_CLOCKS} clocks")
        run = simulate(blocks, SETTLE_CLOCKS + CHECK_CLOCKS, np.zeros(len(batch)), starts=batch, seed=seed)
        for row, owner in enumerate(owners):
            bits = run.bits[row, SETTLE_CLOCKS:]
            stable[owner] |= holds(bits, found[owner][0], blocks.clock_hz)
            scanned[owner].append(window_carrier_hz(bits, blocks.clock_hz))

    # Seeded noisy runs from the middle of each orbit, and the carrier that each reaches
    survives = np.zeros(len(found), dtype=bool)
    reached = [[] for _ in found]
    if noise:
        tried_rows = np.flatnonzero(tried)
        batch = [scans[k][0] for k in tried_rows for _ in range(NOISE_SEEDS)]
        owners = [k for k in tried_rows for _ in range(NOISE_SEEDS)]
        if batch:
            progress(f"  running {len(batch)} noisy starts over {NOISE_CLOCKS} clocks")
            run = simulate(blocks, NOISE_CLOCKS, np.zeros(len(batch)), starts=batch, noisy=[True] * len(batch), seed=seed + 1)
            for row, owner in enumerate(owners):
                bits = run.bits[row, NOISE_CLOCKS // 2 :]
                survives[owner] |= holds(bits, found[owner][0], blocks.clock_hz)
                reached[owner].append(window_carrier_hz(bits, blocks.clock_hz))
    else:
        survives[:] = stable

    # A pattern that cannot start the model counts as surviving, so that it is never dropped unseen
    survives |= ~tried
    stable |= ~tried
    return [Pattern(bits=tuple(int(x) for x in bits), carrier_hz=pattern_carrier_hz(bits, blocks.clock_hz), margin=margin,
                    input_needed=needed, stable=bool(stable[k]), survives_noise=bool(survives[k]), tried=bool(tried[k]),
                    reached_hz=tuple(reached[k]), scanned_hz=tuple(scanned[k]))
            for k, (bits, _, margin, needed) in enumerate(found)]


def sweep(blocks, starts=SWEEP_STARTS, clocks=SWEEP_CLOCKS, window=SWEEP_WINDOW, seed=SEED, extra=(), corner="run"):
    """The start sweep's rows: the defined start, starts random seeded starts and any extra ones, with the
    circuit's noise and without it. The transistor benches are noiseless, and without noise the loop can
    dwell on a pattern for hundreds of clocks that noise breaks up, so both runs count."""
    chosen = start_sweep.draw_starts(starts, seed=seed) + list(extra)
    try:
        return [row for noisy, label in ((True, "with noise"), (False, "noiseless"))
                for row in start_sweep.sweep_corner(f"{corner} {label}", blocks, chosen, clocks=clocks, window=window, seed=seed,
                                                    noisy=noisy)]
    except start_sweep.RecordError as error:
        raise ModelError(str(error)) from None


def summary(patterns, swept=()):
    """Lowest and highest carrier that the loop holds, the surviving patterns and those outside the window.

    A surviving pattern holds its own carrier. Every run started from an orbit,
    noiseless across its margin and noisy from its middle, ends wherever the
    loop takes it, and the carrier over its last window counts too, as does
    the carrier of every start of the sweep (swept, in Hz, 0 where the loop
    stopped oscillating).
    """
    if not patterns:
        raise ModelError("no pattern is consistent, so the loop has no periodic orbit up to the longest period enumerated")
    kept = [p for p in patterns if p.survives]
    carriers = [p.carrier_hz for p in kept] + [c for p in patterns for c in p.reached_hz + p.scanned_hz] + list(swept)
    if not carriers:
        raise ModelError("no pattern survives and no run was made, so no carrier can be given")
    outside = sum(1 for p in kept if not WINDOW_HZ[0] <= p.carrier_hz <= WINDOW_HZ[1])
    return min(carriers), max(carriers), len(kept), outside


def table_lines(patterns, vdd):
    """One CSV line a pattern, most clocks last."""
    lines = ["runs,period_clocks,carrier_mhz,margin_mv,input_needed_mv,tried,stable,survives_noise,scanned_min_mhz,scanned_max_mhz,"
             "reached_min_mhz,reached_max_mhz"]

    def spread(values):
        return f"{min(values) / 1e6:.4f},{max(values) / 1e6:.4f}" if values else ","

    for p in sorted(patterns, key=lambda p: (len(p.bits), p.runs)):
        lines.append(f"{' '.join(str(r) for r in p.runs)},{len(p.bits)},{p.carrier_hz / 1e6:.4f},{p.margin * vdd * 1e3:.3f},"
                     f"{p.input_needed * vdd * 1e3:.3f},{int(p.tried)},{int(p.stable)},{int(p.survives_noise)},"
                     f"{spread(p.scanned_hz)},{spread(p.reached_hz)}")
    return lines
