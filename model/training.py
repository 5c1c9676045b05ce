"""Codes that training must return, by the logic's rules, and how likely noise is to move them."""

from collections import OrderedDict
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.special import gammaln, log_ndtr, xlog1py, xlogy

from measure.prbs import PERIOD, prbs7
from model.params import BITS, DESKEW_CODES, DESKEW_RESET, DUTY_CODES, DUTY_RESET, EDGES, STROBE_CODES
from model.stateye import gaussian_kernel

TRIM_CODES = 32
TRIM_ZERO = 16
DECISIONS = 64
VREF_CODES = 128
WORD_BITS = 1024
MIN_BITS = 5
MIN_RUN = 16
MAX_GAP = 2
SEED_EVEN = 3
SEED_ODD = 4
SEED_CYCLES = 16
WORD_DECISIONS = 8
KEPT_MISMATCHES = 2
FIRST_OFFSET = 2
MARGINAL = 0.01
DRAWS = 1000
PHASE_STEP = 1e-12
NO_PHASE = -1_000_000
ALL_CODES = np.arange(STROBE_CODES)


# Offset calibration

def ones_distribution(threshold, noise):
    """Probability of each count of ones in 64 decisions on an input of zero plus Gaussian noise."""
    counts = np.arange(DECISIONS + 1)
    log_one = log_ndtr(-threshold / noise)
    log_zero = log_ndtr(threshold / noise)
    log_ways = gammaln(DECISIONS + 1) - gammaln(counts + 1) - gammaln(DECISIONS - counts + 1)
    ones = np.where(counts > 0, counts * log_one, 0.0)
    zeros = np.where(counts < DECISIONS, (DECISIONS - counts) * log_zero, 0.0)
    return np.exp(log_ways + ones + zeros)


@dataclass
class Calibration:
    code: int
    flag: str           # "", "low" or "high"
    residual_mv: float
    p_code: float       # probability that noise moves the code more than one step
    p_flag: float       # probability that noise changes the flag


def calibration_outcomes(offset_mv, step_mv, noise_mv):
    """Probability of every (code, flag) that the ascending trim sweep can end on.

    The threshold at code c is offset + (c - 16) step, so ones fall as the code rises. The sweep stops at the first
    code with fewer than 32 ones in 64 decisions and keeps the code before it when that count was nearer 32.
    """
    counts = np.arange(DECISIONS + 1)
    half = DECISIONS // 2
    outcomes = {}

    def add(key, p):
        outcomes[key] = outcomes.get(key, 0.0) + p

    reach = reach_before = 1.0
    previous = None
    for code in range(TRIM_CODES):
        threshold = offset_mv + (code - TRIM_ZERO) * step_mv
        pmf = ones_distribution(threshold, noise_mv)
        stop = pmf[:half]
        if code == 0:
            add((0, "low"), reach * stop.sum())
        else:
            # Joint of the last count at or above 32 and this one below it
            above = previous[half:]
            joint = above[:, None] * stop[None, :]
            distance_before = counts[half:, None] - half
            distance_here = half - counts[None, :half]
            keep_before = joint[distance_before < distance_here].sum()
            add((code - 1, ""), reach_before * keep_before)
            add((code, ""), reach_before * max(joint.sum() - keep_before, 0.0))
        reach_before = reach
        reach *= pmf[half:].sum()
        previous = pmf
    add((TRIM_CODES - 1, "high"), reach)
    return outcomes


def calibrate(offset_mv, step_mv, noise_mv, stuck=-1):
    # A slicer stuck at one reads 64 ones at every code, one stuck at zero reads none
    if stuck == 1:
        return Calibration(TRIM_CODES - 1, "high", offset_mv + (TRIM_CODES - 1 - TRIM_ZERO) * step_mv, 0.0, 0.0)
    if stuck == 0:
        return Calibration(0, "low", offset_mv - TRIM_ZERO * step_mv, 0.0, 0.0)
    outcomes = calibration_outcomes(offset_mv, step_mv, noise_mv)
    (code, flag), _ = max(outcomes.items(), key=lambda item: item[1])
    p_code = sum(p for (c, _), p in outcomes.items() if abs(c - code) > 1)
    p_flag = sum(p for (_, f), p in outcomes.items() if f != flag)
    residual = offset_mv + (code - TRIM_ZERO) * step_mv
    return Calibration(code, flag, residual, float(np.clip(p_code, 0, 1)), float(np.clip(p_flag, 0, 1)))


def uncalibrated(offset_mv):
    return Calibration(TRIM_ZERO, "", offset_mv, 0.0, 0.0)


def calibrate_byte(params):
    """Trim of the DQS receiver and of every slicer of the byte.

    The DQS receiver is calibrated first and needs no strobe. The slicers' decisions reach the logic only on
    rxclk, so with a dead strobe their calibration times out and every slicer keeps its reset code."""
    trims = {"dqs": calibrate(params.dqs_offset_mv, params.dqs_trim_step_mv, params.dqs_noise_mv)}
    for edge in EDGES:
        if params.dqs_dead:
            trims[edge] = [uncalibrated(params.offset_mv(edge)[b]) for b in range(BITS)]
        else:
            trims[edge] = [calibrate(params.offset_mv(edge)[b], params.slicer_trim_step_mv, params.slicer_noise_mv,
                                     params.stuck(edge)[b]) for b in range(BITS)]
    return trims


# Decisions on the training pattern

class PatternDecisions:
    """Noiseless slicer-input values of every PRBS7 position against sampling phase, for one channel.

    In training every DQ carries the same PRBS7, so both neighbours switch in step with the victim and their
    crosstalk adds to its cursors. neighbour_shifts delays each neighbour's copy by that many bits instead, for
    a training pattern whose neighbours are uncorrelated with the victim as in operation.
    """

    def __init__(self, pulses, rj, first, last, neighbour_shifts=(0, 0)):
        self.ui = pulses.ui
        self.pattern = prbs7(PERIOD).astype(int)
        self.kernel = gaussian_kernel(rj, PHASE_STEP)
        self.kernel32 = self.kernel.astype(np.float32)
        self.reach = len(self.kernel) // 2
        self.phases = np.arange(first - (self.reach + 2) * PHASE_STEP, last + (self.reach + 3) * PHASE_STEP,
                                PHASE_STEP)

        index = pulses.cursor_range(self.phases[0], self.phases[-1])
        times = self.phases[None, :] + index[:, None] * self.ui
        if len(neighbour_shifts) != len(pulses.aggressors):
            raise ValueError("need one pattern shift for each neighbour")

        # values[n] = sum over lines of sum over r of pattern[n - shift - r] folded[r]
        positions = np.arange(PERIOD)
        values = np.zeros((PERIOD, len(self.phases)))
        by_shift = {}
        for wave, delay in zip((pulses.through,) + tuple(pulses.aggressors), (0,) + tuple(neighbour_shifts)):
            by_shift[delay % PERIOD] = by_shift.get(delay % PERIOD, 0.0) + pulses.sample(wave, times)
        for delay, total in by_shift.items():
            folded = np.zeros((PERIOD, len(self.phases)))
            np.add.at(folded, index % PERIOD, total)
            circulant = self.pattern[(positions[:, None] - positions[None, :] - delay) % PERIOD]
            values += circulant @ folded
        self.values = values.astype(np.float32)
        self.rolled = np.array([np.roll(self.pattern, -k) for k in range(PERIOD)], dtype=bool)

    def around(self, phases):
        """Values (phase, position, offset) over the jitter kernel around each phase, linearly interpolated."""
        position = (np.asarray(phases) - self.phases[0]) / PHASE_STEP
        base = np.floor(position).astype(int)
        fraction = (position - base)[:, None, None].astype(np.float32)
        offsets = np.arange(-self.reach, self.reach + 1)
        columns = base[:, None] + offsets[None, :]
        if columns.min() < 0 or columns.max() + 1 >= len(self.phases):
            raise ValueError("sampling phase outside the range the pattern was built for")
        low = np.moveaxis(self.values[:, columns], 0, 1)
        high = np.moveaxis(self.values[:, columns + 1], 0, 1)
        return low * (1 - fraction) + high * fraction

    def checker_phase(self, values, phases, thresholds):
        """Shift in UI between sent and decided data that the self-seeding checker locks to, at each phase."""
        decided = values[:, :, self.reach] > np.asarray(thresholds)[:, None]
        guess = np.floor(np.asarray(phases) / self.ui).astype(int)
        candidates = guess[:, None] + np.array([-1, 0, 1])[None, :]
        errors = np.count_nonzero(decided[:, None, :] != self.rolled[candidates % PERIOD], axis=2)
        return candidates[np.arange(len(guess)), np.argmin(errors, axis=1)]

    def error_probability(self, phases, thresholds, values=None):
        """Error probability (phase, position) of each PRBS position with jitter, against the data at the phase
        the checker locks to, and that phase."""
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        thresholds = np.broadcast_to(np.asarray(thresholds, dtype=float), phases.shape)
        if values is None:
            values = self.around(phases)
        locked = self.checker_phase(values, phases, thresholds)
        decided = values > thresholds[:, None, None]
        expected = self.rolled[locked % PERIOD]
        wrong = (decided != expected[:, :, None]).astype(np.float32)
        return wrong @ self.kernel32, locked


def seed_probability(rate_even, rate_odd):
    """Probability that the checker of a bit counts from the right state, from the mean error rates of its two
    slicers.

    The checker keeps a state that predicts a 16-bit word within two bits and otherwise reloads it from the
    last seven decisions, three of the even slicer and four of the odd one. A wrong state mispredicts about half
    a word and is always reloaded, so over the 16 seeding cycles the state is a two-state chain."""
    rate_even, rate_odd = np.asarray(rate_even, dtype=float), np.asarray(rate_odd, dtype=float)
    clean = (1 - rate_even) ** SEED_EVEN * (1 - rate_odd) ** SEED_ODD

    # Mismatches in a word from the right state: even and odd errors, eight decisions each
    counts = np.arange(KEPT_MISMATCHES + 1)
    log_ways = gammaln(WORD_DECISIONS + 1) - gammaln(counts + 1) - gammaln(WORD_DECISIONS - counts + 1)

    def binomial(rate):
        return np.exp(log_ways + xlogy(counts, rate[..., None]) + xlog1py(WORD_DECISIONS - counts, -rate[..., None]))
    even, odd = binomial(rate_even), binomial(rate_odd)
    kept = sum(even[..., i] * odd[..., j] for i in counts for j in counts if i + j <= KEPT_MISMATCHES)

    right = clean
    for _ in range(SEED_CYCLES - 1):
        right = right * (kept + (1 - kept) * clean) + (1 - right) * clean
    return right


def slicer_pass(errors):
    """Probability that one slicer shows no error in its 512 decisions of a 1024-bit count."""
    weight = WORD_BITS / 2 / PERIOD
    with np.errstate(divide="ignore"):
        return np.exp(weight * np.log1p(-errors).sum(axis=1))


def pass_probability(decisions, phase_even, phase_odd, threshold_even, threshold_odd):
    """Probability that a bit shows no error in 1024 bits (512 on each slicer), and its checker phase."""
    p_even, m_even = decisions.error_probability(phase_even, threshold_even)
    p_odd, m_odd = decisions.error_probability(phase_odd, threshold_odd)
    probability = np.where(m_even == m_odd, slicer_pass(p_even) * slicer_pass(p_odd), 0.0)
    return probability, m_even


class Sweeps:
    """Pass probability and checker phase of each slicer of the byte at any strobe, vref, deskew and duty code."""

    CACHED_VALUES = 48

    def __init__(self, params, decisions, gain, trims, shift):
        self.params = params
        self.decisions = decisions
        self.gain = gain
        self.trims = trims
        self.shift = dict(zip(EDGES, shift))
        self.maps = {}
        self.columns = {}
        self.values = OrderedDict()

    def threshold(self, bit, edge, vref):
        """Slicer-input threshold: the preamp amplifies pad - vref, and the residual offset adds at its output."""
        return self.gain * self.params.vref_taps_v[vref] + self.trims[edge][bit].residual_mv * 1e-3

    def phase(self, bit, edge, strobe, deskew, duty):
        return self.params.sample_phase_ps(strobe, deskew, edge, bit, duty) * 1e-12 + self.shift[edge]

    def broken(self, bit, edge):
        # A dead DQ gives an all-zero seed, which the checker rejects, and a stuck slicer errs on every other bit
        return self.params.dead[bit] or self.params.stuck(edge)[bit] >= 0

    def strobe_values(self, bit, edge, deskew, duty):
        key = (bit, edge, deskew, duty)
        if key not in self.values:
            if len(self.values) >= self.CACHED_VALUES:
                self.values.popitem(last=False)
            self.values[key] = self.decisions.around(self.phase(bit, edge, ALL_CODES, deskew, duty))
        self.values.move_to_end(key)
        return self.values[key]

    def slicer(self, bit, edge, vref, deskew, duty):
        """Pass probability, checker phase and mean error rate of one slicer at every strobe code."""
        key = (bit, edge, vref, deskew, duty)
        if key not in self.maps:
            if self.broken(bit, edge):
                self.maps[key] = (np.zeros(STROBE_CODES), np.full(STROBE_CODES, NO_PHASE),
                                  np.full(STROBE_CODES, 0.5))
            else:
                phases = self.phase(bit, edge, ALL_CODES, deskew, duty)
                values = self.strobe_values(bit, edge, deskew, duty)
                errors, locked = self.decisions.error_probability(
                    phases, np.full(STROBE_CODES, self.threshold(bit, edge, vref)), values)
                self.maps[key] = (slicer_pass(errors), locked, errors.mean(axis=1))
        return self.maps[key]

    def column(self, bit, edge, strobe, deskew, duty):
        """Pass probability, checker phase and mean error rate of one slicer at every vref code, at one strobe
        code."""
        key = (bit, edge, strobe, deskew, duty)
        if key not in self.columns:
            if self.broken(bit, edge):
                self.columns[key] = (np.zeros(VREF_CODES), np.full(VREF_CODES, NO_PHASE), np.full(VREF_CODES, 0.5))
            else:
                phases = np.full(VREF_CODES, self.phase(bit, edge, strobe, deskew, duty))
                thresholds = np.array([self.threshold(bit, edge, v) for v in range(VREF_CODES)])
                single = self.decisions.around(phases[:1])
                values = np.broadcast_to(single, (VREF_CODES,) + single.shape[1:])
                errors, locked = self.decisions.error_probability(phases, thresholds, values)
                self.columns[key] = (slicer_pass(errors), locked, errors.mean(axis=1))
        return self.columns[key]


class Sweeper:
    """Pass maps as the logic sees them: the likelier outcome of every count, or a fresh random draw per sweep."""

    def __init__(self, sweeps, rng=None):
        self.sweeps = sweeps
        self.rng = rng

    def decide(self, probability):
        if self.rng is None:
            return probability > 0.5
        return self.rng.random(probability.shape) < probability

    def measured(self, maps):
        """Passes and phases of both slicers from their maps {edge: [(pass, phase, rate) per bit]}.

        The two slicers of a bit share one checker, and a wrong state fails the count of both, so a slicer reads a
        pass only where the checker seeds right, one draw for both in a measurement."""
        passing = {edge: np.array([m[0] for m in maps[edge]]) for edge in EDGES}
        rates = {edge: np.array([m[2] for m in maps[edge]]) for edge in EDGES}
        seed = seed_probability(rates["even"], rates["odd"])
        if self.rng is None:
            return {edge: (seed * passing[edge] > 0.5, np.array([m[1] for m in maps[edge]])) for edge in EDGES}
        clean = self.decide(seed)
        return {edge: (clean & self.decide(passing[edge]), np.array([m[1] for m in maps[edge]])) for edge in EDGES}

    def strobe(self, vref, deskew, duty):
        """One strobe sweep of the byte: {edge: (passes, phases)}, arrays (bit, strobe code)."""
        return self.measured({edge: [self.sweeps.slicer(b, edge, vref, deskew[b], duty[b]) for b in range(BITS)]
                              for edge in EDGES})

    def vref(self, strobe, deskew, duty):
        """One vref sweep of the byte at one strobe code: {edge: (passes, phases)}, arrays (bit, vref code)."""
        return self.measured({edge: [self.sweeps.column(b, edge, strobe, deskew[b], duty[b]) for b in range(BITS)]
                              for edge in EDGES})


# Run rules

def runs(good, max_gap=MAX_GAP):
    """(first, last) of each run of True, with gaps of up to max_gap False entries bridged."""
    index = np.flatnonzero(good)
    if len(index) == 0:
        return []
    breaks = np.flatnonzero(np.diff(index) > max_gap + 1)
    starts = np.concatenate(([index[0]], index[breaks + 1]))
    ends = np.concatenate((index[breaks], [index[-1]]))
    return list(zip(starts.tolist(), ends.tolist()))


def bit_windows(passes, phases):
    """Passing windows (first, last, phase) of one bit, a window never spanning two checker phases."""
    index = np.flatnonzero(passes)
    if len(index) == 0:
        return []

    # Sorted by phase, then code, a window ends where the phase changes or a gap exceeds two codes
    locked = phases[index]
    order = np.lexsort((index, locked))
    index, locked = index[order], locked[order]
    breaks = np.flatnonzero((np.diff(index) > MAX_GAP + 1) | (np.diff(locked) != 0))
    starts = np.concatenate(([0], breaks + 1))
    ends = np.concatenate((breaks, [len(index) - 1]))
    return sorted(zip(index[starts].tolist(), index[ends].tolist(), locked[starts].tolist()))


def nearest_window(passes, phases, twice_centre):
    """The window containing a centre given in half codes, else the nearest, preferring windows of at least 16
    codes; the earlier one on a tie."""
    windows = bit_windows(passes, phases)
    long_enough = [w for w in windows if w[1] - w[0] + 1 >= MIN_RUN]
    windows = long_enough or windows
    if not windows:
        return None

    def distance(window):
        first, last = 2 * window[0], 2 * window[1]
        return 0 if first <= twice_centre <= last else min(abs(twice_centre - first), abs(twice_centre - last))
    return min(windows, key=lambda w: (distance(w), w[0]))


def on_end(first, last, codes=STROBE_CODES):
    """A run touches an end when it starts at code 0 or could still be open at the last code, that is when it
    ends within a bridgeable gap of it."""
    return first == 0 or last >= codes - 1 - MAX_GAP


def byte_run(passes, phases, live, overlap=None):
    """Earliest run of codes where at least five live bits pass on the same checker phase, bridged over gaps of
    two codes, at least 16 codes long and clear of both ends, and overlapping the codes (first, last) of overlap
    when given. A bit counts for a run where it passes on the run's phase at one of its passing codes. The run
    is void when a counted bit's window on the run's phase that holds one of its counted codes starts at code 0;
    when a counted bit's window on the run's phase over the run is open at the top code, the sweep has no run,
    because the logic settles on the earliest run before it sees the top code. A window on another phase
    belongs to the next or the last UI and may run to either end.
    Returns (first, last, phase) or None."""
    codes = passes.shape[1]
    candidates = []
    for m in np.unique(phases[passes & live[:, None]]):
        on_phase = passes & (phases == m) & live[:, None]
        good = on_phase.sum(axis=0) >= MIN_BITS
        for first, last in runs(good):
            if last - first + 1 < MIN_RUN or on_end(first, last, codes):
                continue
            if overlap is not None and not (first <= overlap[1] and last >= overlap[0]):
                continue
            counted = (on_phase[:, first:last + 1] & good[first:last + 1]).any(axis=1)
            candidates.append((first, last, int(m), np.flatnonzero(counted)))

    for first, last, m, counted in sorted(candidates, key=lambda candidate: candidate[:3]):
        # Low end: windows that hold a code of the run where their bit is counted. Top end: a counted bit's
        # window over the run, as the logic checks it once the sweep is over. Both on the run's phase only.
        good = (passes & (phases == m) & live[:, None]).sum(axis=0) >= MIN_BITS
        inside = np.zeros(codes, dtype=bool)
        inside[first:last + 1] = True
        own = [(b, w) for b in counted for w in bit_windows(passes[b], phases[b]) if w[2] == m]
        low = [w for b, w in own if (passes[b] & (phases[b] == m) & good & inside)[w[0]:w[1] + 1].any()]
        if any(w[0] == 0 for w in low):
            continue
        if any(w[1] >= codes - 1 - MAX_GAP and w[0] <= last for _, w in own):
            return None
        return first, last, m
    return None


def both(first, second):
    """Codes that pass at both thresholds with the same checker phase."""
    (pass_first, phase_first), (pass_second, phase_second) = first, second
    return pass_first & pass_second & (phase_first == phase_second), phase_first


def bit_map(sweep):
    """A bit passes where both of its slicers pass on the same checker phase."""
    return both(sweep["even"], sweep["odd"])


def halved(twice):
    """Half-code value rounded once, halves upward."""
    return (twice + 1) // 2


def centre_of_widest(good, max_gap=0):
    found = runs(good, max_gap=max_gap)
    if not found:
        return None
    first, last = max(found, key=lambda run: (run[1] - run[0], -run[0]))
    return (first + last) // 2


@dataclass
class Timing:
    strobe: int
    deskew: list
    duty: list
    byte_phase: int | None
    dead: list
    clipped: list
    edge: list
    duty_clipped: list
    fallback: bool
    error: bool
    vref_centre: int | None = None
    offset: int = 0
    levels: tuple = ()
    phase_flag: list = field(default_factory=lambda: [False] * BITS)
    vref: int = 0
    vref_error: bool = False


def reset_timing(dead, vref_start, error):
    return Timing(0, [DESKEW_RESET] * BITS, [DUTY_RESET] * BITS, None, dead, [False] * BITS, [False] * BITS,
                  [False] * BITS, False, error, vref=vref_start)


def vref_centre(sweeper, strobe, live):
    """Middle of the widest vref run where five live bits pass on one checker phase at one strobe code."""
    passes, phases = bit_map(sweeper.vref(strobe, [DESKEW_RESET] * BITS, [DUTY_RESET] * BITS))
    good = np.zeros(passes.shape[1], dtype=bool)
    for m in np.unique(phases[passes & live[:, None]]):
        good |= (passes & (phases == m) & live[:, None]).sum(axis=0) >= MIN_BITS
    return centre_of_widest(good, MAX_GAP)


def offset_run(sweeper, centre, offset, live, plain):
    """Byte run where bits pass at both offset thresholds; only a run over the plain run's codes is taken,
    because a run a UI away reads as a pass to checkers that lock to any phase."""
    low, high = centre - offset, centre + offset
    if low < 0 or high >= VREF_CODES:
        return None
    reset = ([DESKEW_RESET] * BITS, [DUTY_RESET] * BITS)
    passes, phases = both(bit_map(sweeper.strobe(low, *reset)), bit_map(sweeper.strobe(high, *reset)))
    return byte_run(passes, phases, live, overlap=plain[:2])


def offset_search(sweeper, centre, live, plain):
    """Largest offset (vref codes) that still leaves a byte run at both thresholds, growing by 2 and then trying
    one code above the last that passed. Returns (offset, run), (0, None) when even the first offset fails."""
    best = (0, None)
    offset = FIRST_OFFSET
    while (run := offset_run(sweeper, centre, offset, live, plain)) is not None:
        best = (offset, run)
        offset += 2
    if offset - 1 > best[0]:
        run = offset_run(sweeper, centre, offset - 1, live, plain)
        if run is not None:
            best = (offset - 1, run)
    return best


def slicer_maps(sweeper, levels, deskew, duty):
    """Each slicer's pass map where it passes at every threshold of the pair."""
    sweeps = [sweeper.strobe(level, deskew, duty) for level in levels]
    out = {}
    for edge in EDGES:
        combined = sweeps[0][edge]
        for sweep in sweeps[1:]:
            combined = both(combined, sweep[edge])
        out[edge] = combined
    return out


def bit_centres(maps, bit, twice_strobe):
    """Twice the centres of the bit's even run nearest the byte centre and of its odd run nearest that, and
    whether either run touches an end of the strobe range."""
    even = nearest_window(maps["even"][0][bit], maps["even"][1][bit], twice_strobe)
    if even is None:
        return None, None, False
    twice_even = even[0] + even[1]
    odd = nearest_window(maps["odd"][0][bit], maps["odd"][1][bit], twice_even)
    ends = [w for w in (even, odd) if w is not None]
    edge = any(on_end(*w[:2]) for w in ends)
    return twice_even, (None if odd is None else odd[0] + odd[1]), edge


def timing_rule(sweeper, vref_start):
    """Timing training, phase check and vref centring on the pass maps that sweeper gives."""
    reset_deskew, reset_duty = [DESKEW_RESET] * BITS, [DUTY_RESET] * BITS

    # Plain byte run at the starting vref
    passes, phases = bit_map(sweeper.strobe(vref_start, reset_deskew, reset_duty))
    live = passes.any(axis=1)
    dead = (~live).tolist()
    plain = byte_run(passes, phases, live)
    if plain is None:
        return reset_timing(dead, vref_start, error=True)
    byte_phase = plain[2]

    # Vref centre and offset search
    centre = vref_centre(sweeper, (plain[0] + plain[1]) // 2, live)
    offset, run = (0, None) if centre is None else offset_search(sweeper, centre, live, plain)
    fallback = run is None
    if fallback:
        run, levels = plain, (vref_start,)
    else:
        levels = (centre - offset, centre + offset)
    strobe = (run[0] + run[1]) // 2

    # Per-bit deskew and duty
    maps = slicer_maps(sweeper, levels, reset_deskew, reset_duty)
    deskew, duty = list(reset_deskew), list(reset_duty)
    clipped, edge, duty_clipped = [False] * BITS, [False] * BITS, [False] * BITS
    for b in np.flatnonzero(live):
        twice_even, twice_odd, edge[b] = bit_centres(maps, b, 2 * strobe)
        if twice_even is None:
            continue
        code = DESKEW_RESET + halved(twice_even - 2 * strobe)
        deskew[b] = int(np.clip(code, 0, DESKEW_CODES - 1))
        clipped[b] = not 0 <= code < DESKEW_CODES
        if twice_odd is not None:
            code = DUTY_RESET + halved(twice_odd - twice_even)
            duty[b] = int(np.clip(code, 0, DUTY_CODES - 1))
            duty_clipped[b] = not 0 <= code < DUTY_CODES

    # Duty measured again, corrected once
    maps = slicer_maps(sweeper, levels, deskew, duty)
    for b in np.flatnonzero(live):
        twice_even, twice_odd, _ = bit_centres(maps, b, 2 * strobe)
        if twice_even is None or twice_odd is None:
            continue
        code = duty[b] + halved(twice_odd - twice_even)
        duty[b] = int(np.clip(code, 0, DUTY_CODES - 1))
        duty_clipped[b] = duty_clipped[b] or not 0 <= code < DUTY_CODES

    timing = Timing(strobe, deskew, duty, byte_phase, dead, clipped, edge, duty_clipped, fallback, False,
                    centre, offset if not fallback else 0, levels)

    # Phase check and vref centring
    check_vref = vref_start if centre is None else centre
    at_strobe = sweeper.vref(strobe, deskew, duty)
    even_phase = at_strobe["even"][1][:, check_vref]
    timing.phase_flag = [bool(live[b] and even_phase[b] != byte_phase) for b in range(BITS)]
    counted = live & ~np.array(timing.phase_flag)
    passes, _ = bit_map(at_strobe)
    vref = centre_of_widest(passes[counted].all(axis=0), MAX_GAP)
    timing.vref_error = vref is None
    timing.vref = vref_start if vref is None else vref
    return timing


# Whole training on one channel

@dataclass
class Result:
    channel: str
    trims: dict
    timing: Timing
    phase_flag: list
    vref: int
    vref_error: bool
    vref_start: int
    thresholds: dict
    strobe_shift: tuple
    probability: dict = field(default_factory=dict)
    duty: list = field(default_factory=lambda: [DUTY_RESET] * BITS)
    fallback: bool = False
    duty_clipped: list = field(default_factory=lambda: [False] * BITS)
    timeout: bool = False
    sweeps: Sweeps | None = field(default=None, repr=False)

    def marginal(self):
        return sorted(name for name, p in self.probability.items() if p > MARGINAL)


def start_vref(params, pulses):
    """Tap nearest half the settled level of a long run of ones, referred to the pad."""
    settled = (pulses.through + sum(pulses.aggressors)).sum() * pulses.dt / pulses.ui
    return int(np.argmin(np.abs(params.vref_taps_v - settled / 2 / pulses.gain)))


def phase_span(params, shift):
    """Earliest and latest sampling phase (s) over every strobe, deskew and duty code and bit."""
    low, high = [], []
    for edge in EDGES:
        strobe = params.strobe_ps(ALL_CODES, edge)
        deskew = params.deskew_ps(np.arange(DESKEW_CODES), edge)
        for b in range(BITS):
            extra = [0.0]
            if edge == "odd":
                extra = [(duty - DUTY_RESET) * params.duty_step_ps + params.duty_error_ps[b]
                         for duty in (0, DUTY_CODES - 1)]
            low.append(strobe.min() + deskew.min() + min(extra) - params.dq_delay_ps - params.skew_ps[b])
            high.append(strobe.max() + deskew.max() + max(extra) - params.dq_delay_ps - params.skew_ps[b])
    return min(low) * 1e-12 + min(shift), max(high) * 1e-12 + max(shift)


def result_thresholds(sweeps, vref):
    return {edge: np.array([sweeps.threshold(b, edge, vref) for b in range(BITS)]) for edge in EDGES}


def train(params, pulses, channel, draws=DRAWS, seed=1, neighbour_shifts=(0, 0)):
    trims = calibrate_byte(params)
    shift = pulses.strobe_shift(trims["dqs"].residual_mv * 1e-3)
    vref_start = start_vref(params, pulses)
    low, high = phase_span(params, shift)
    decisions = PatternDecisions(pulses, params.rj_ps * 1e-12, low, high, neighbour_shifts)
    sweeps = Sweeps(params, decisions, pulses.gain, trims, shift)

    # A dead strobe stops rxclk, so the slicers' calibration never gets its counts and times out
    if params.dqs_dead:
        timing = reset_timing([False] * BITS, vref_start, error=False)
    else:
        timing = timing_rule(Sweeper(sweeps), vref_start)

    result = Result(channel, trims, timing, timing.phase_flag, timing.vref, timing.vref_error, vref_start, {},
                    shift, timeout=params.dqs_dead, sweeps=sweeps)
    result.probability, timing = noise_probabilities(result, sweeps, vref_start, 0 if params.dqs_dead else draws,
                                                     seed)
    result.timing = timing
    result.phase_flag, result.vref, result.vref_error = timing.phase_flag, timing.vref, timing.vref_error
    result.duty, result.fallback, result.duty_clipped = timing.duty, timing.fallback, timing.duty_clipped
    result.thresholds = result_thresholds(sweeps, timing.vref)
    return result, decisions


# Noise

CODE_FIELDS = {"strobe": "strobe", "vref": "vref", "deskew": "deskew", "duty": "duty"}
FLAG_FIELDS = {"timing_error": "error", "fallback": "fallback", "vref_error": "vref_error", "dead": "dead",
               "clipped": "clipped", "edge": "edge", "phase": "phase_flag", "duty_clipped": "duty_clipped"}


def noise_probabilities(result, sweeps, vref_start, draws, seed):
    """Most likely timing outcome under noise and the probability that noise moves each expected code by more
    than one step or changes each flag, named as in the logic's case file. Each code is expected at its median
    over the draws and each flag at its more likely value; with no draws the noiseless outcome stands."""
    out = {}
    for edge in EDGES:
        for b, trim in enumerate(result.trims[edge]):
            out[f"expect_trim_{edge}[{b}]"] = trim.p_code
            out[f"expect_trim_{edge}_flag[{b}]"] = trim.p_flag
    out["expect_trim_dqs"] = result.trims["dqs"].p_code
    out["expect_trim_dqs_flag"] = result.trims["dqs"].p_flag

    timing = result.timing
    names = list(CODE_FIELDS) + list(FLAG_FIELDS)
    if draws == 0:
        for name in names:
            value = getattr(timing, CODE_FIELDS.get(name) or FLAG_FIELDS[name])
            keys = [f"expect_{name}[{b}]" for b in range(BITS)] if isinstance(value, list) else [f"expect_{name}"]
            out.update({key: 0.0 for key in keys})
        return out, timing

    rng = np.random.default_rng(seed)
    drawn = [timing_rule(Sweeper(sweeps, rng), vref_start) for _ in range(draws)]
    expected = replace(timing)
    for name in names:
        attribute = CODE_FIELDS.get(name) or FLAG_FIELDS[name]
        values = np.array([getattr(d, attribute) for d in drawn])
        if name in CODE_FIELDS:
            central = np.sort(values, axis=0)[(draws - 1) // 2]
            moved = np.abs(values - central) > 1
        else:
            likely = values.mean(axis=0)
            central = np.where(likely == 0.5, np.asarray(getattr(timing, attribute)), likely > 0.5)
            moved = values != central
        share = moved.mean(axis=0)
        if values.ndim == 2:
            setattr(expected, attribute, [type(getattr(timing, attribute)[0])(v) for v in central])
            out.update({f"expect_{name}[{b}]": float(share[b]) for b in range(BITS)})
        else:
            setattr(expected, attribute, type(getattr(timing, attribute))(central))
            out[f"expect_{name}"] = float(share)
    return out, expected
