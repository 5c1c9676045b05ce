"""Codes that training must return, by the logic's rules, and how likely noise is to move them."""

from dataclasses import dataclass, field

import numpy as np
from scipy.special import gammaln, log_ndtr

from measure.prbs import PERIOD, prbs7
from model.params import BITS
from model.stateye import gaussian_kernel

TRIM_CODES = 32
TRIM_ZERO = 16
DECISIONS = 64
STROBE_CODES = 256
DESKEW_CODES = 64
DESKEW_RESET = 32
VREF_CODES = 128
WORD_BITS = 1024
MIN_BITS = 5
MIN_RUN = 16
MAX_GAP = 2
MARGINAL = 0.01
DRAWS = 1000
PHASE_STEP = 1e-12
MID_LEVEL_V = {"long": 0.15, "short": 0.25}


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


def calibrate(offset_mv, step_mv, noise_mv):
    outcomes = calibration_outcomes(offset_mv, step_mv, noise_mv)
    (code, flag), _ = max(outcomes.items(), key=lambda item: item[1])
    p_code = sum(p for (c, _), p in outcomes.items() if abs(c - code) > 1)
    p_flag = sum(p for (_, f), p in outcomes.items() if f != flag)
    residual = offset_mv + (code - TRIM_ZERO) * step_mv
    return Calibration(code, flag, residual, float(np.clip(p_code, 0, 1)), float(np.clip(p_flag, 0, 1)))


# Decisions on the training pattern

class PatternDecisions:
    """Noiseless slicer-input values of every PRBS7 position against sampling phase, for one channel.

    In training every DQ carries the same PRBS7, so both neighbours switch in step with the victim and their
    crosstalk adds to its cursors.
    """

    def __init__(self, pulses, rj, first, last):
        self.ui = pulses.ui
        self.pattern = prbs7(PERIOD).astype(int)
        self.kernel = gaussian_kernel(rj, PHASE_STEP)
        self.reach = len(self.kernel) // 2
        self.phases = np.arange(first - (self.reach + 2) * PHASE_STEP, last + (self.reach + 3) * PHASE_STEP,
                                PHASE_STEP)

        index = pulses.cursor_range(self.phases[0], self.phases[-1])
        times = self.phases[None, :] + index[:, None] * self.ui
        total = pulses.sample(pulses.through, times) + sum(pulses.sample(wave, times) for wave in pulses.aggressors)
        folded = np.zeros((PERIOD, len(self.phases)))
        np.add.at(folded, index % PERIOD, total)

        # values[n] = sum over r of pattern[n - r] folded[r]
        positions = np.arange(PERIOD)
        circulant = self.pattern[(positions[:, None] - positions[None, :]) % PERIOD]
        self.values = circulant @ folded

    def around(self, phases):
        """Values (phase, position, offset) over the jitter kernel around each phase, linearly interpolated."""
        position = (np.asarray(phases) - self.phases[0]) / PHASE_STEP
        base = np.floor(position).astype(int)
        fraction = (position - base)[:, None, None]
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
        best = np.empty(len(guess), dtype=int)
        for k, m in enumerate(guess):
            candidates = [m - 1, m, m + 1]
            errors = [np.count_nonzero(decided[k] != np.roll(self.pattern, -c)) for c in candidates]
            best[k] = candidates[int(np.argmin(errors))]
        return best

    def error_probability(self, phases, thresholds, values=None):
        """Error probability (phase, position) of each PRBS position with jitter, against the data at the phase
        the checker locks to, and that phase."""
        phases = np.atleast_1d(np.asarray(phases, dtype=float))
        thresholds = np.broadcast_to(np.asarray(thresholds, dtype=float), phases.shape)
        if values is None:
            values = self.around(phases)
        locked = self.checker_phase(values, phases, thresholds)
        decided = values > thresholds[:, None, None]
        expected = self.pattern[(np.arange(PERIOD)[None, :] + locked[:, None]) % PERIOD]
        wrong = decided != expected[:, :, None]
        return wrong @ self.kernel, locked


def pass_probability(decisions, phase_even, phase_odd, threshold_even, threshold_odd):
    """Probability that a bit shows no error in 1024 bits (512 on each slicer), and its checker phase."""
    p_even, m_even = decisions.error_probability(phase_even, threshold_even)
    p_odd, m_odd = decisions.error_probability(phase_odd, threshold_odd)
    weight = WORD_BITS / 2 / PERIOD
    with np.errstate(divide="ignore"):
        log_pass = weight * (np.log1p(-p_even).sum(axis=1) + np.log1p(-p_odd).sum(axis=1))
    probability = np.where(m_even == m_odd, np.exp(log_pass), 0.0)
    return probability, m_even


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
    windows = []
    for m in np.unique(phases[passes]):
        windows += [(first, last, int(m)) for first, last in runs(passes & (phases == m))]
    return sorted(windows)


def byte_run(passes, phases, live):
    """Earliest run of codes where at least five live bits pass on the same checker phase, bridged over gaps of
    two codes, at least 16 codes long and clear of code 0. A run is skipped when the window that the second sweep
    would take for some live bit touches an end of the strobe range. Returns (first, last, phase) or None."""
    codes = passes.shape[1]
    candidates = []
    for m in np.unique(phases[passes & live[:, None]]):
        good = (passes & (phases == m) & live[:, None]).sum(axis=0) >= MIN_BITS
        candidates += [(first, last, int(m)) for first, last in runs(good)
                       if last - first + 1 >= MIN_RUN and first > 0]

    for first, last, m in sorted(candidates):
        centre = (first + last) // 2
        windows = [nearest_window(passes[b], phases[b], centre) for b in np.flatnonzero(live)]
        if not any(w is not None and (w[0] == 0 or w[1] == codes - 1) for w in windows):
            return first, last, m
    return None


def nearest_window(passes, phases, centre):
    """The bit's window containing centre, else the nearest, preferring windows of at least 16 codes."""
    windows = bit_windows(passes, phases)
    long_enough = [w for w in windows if w[1] - w[0] + 1 >= MIN_RUN]
    windows = long_enough or windows
    if not windows:
        return None

    def distance(window):
        first, last, _ = window
        return 0 if first <= centre <= last else min(abs(centre - first), abs(centre - last))
    return min(windows, key=lambda w: (distance(w), w[0]))


@dataclass
class Timing:
    strobe: int
    deskew: list
    byte_phase: int | None
    dead: list
    clipped: list
    edge: list
    error: bool


def timing_rule(first_sweep, second_sweep):
    """Timing training on pass maps of both strobe sweeps; each sweep is (passes, phases), arrays (bit, code)."""
    passes, phases = first_sweep
    bits, codes = passes.shape
    live = passes.any(axis=1)
    dead = (~live).tolist()
    found = byte_run(passes, phases, live)
    if found is None:
        return Timing(0, [DESKEW_RESET] * bits, None, dead, [False] * bits, [False] * bits, True)

    first, last, byte_phase = found
    strobe = (first + last) // 2
    deskew, clipped, edge = [], [], []
    second_passes, second_phases = second_sweep
    for b in range(bits):
        window = nearest_window(second_passes[b], second_phases[b], strobe) if live[b] else None
        if window is None:
            deskew.append(DESKEW_RESET)
            clipped.append(False)
            edge.append(False)
            continue
        centre = (window[0] + window[1]) // 2
        code = DESKEW_RESET + centre - strobe
        deskew.append(int(np.clip(code, 0, DESKEW_CODES - 1)))
        clipped.append(not 0 <= code < DESKEW_CODES)
        edge.append(window[0] == 0 or window[1] == codes - 1)
    return Timing(strobe, deskew, byte_phase, dead, clipped, edge, False)


def centre_of_widest(good):
    found = runs(good, max_gap=0)
    if not found:
        return None
    first, last = max(found, key=lambda run: (run[1] - run[0], -run[0]))
    return (first + last) // 2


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

    def marginal(self):
        return sorted(name for name, p in self.probability.items() if p > MARGINAL)


def slicer_thresholds(params, gain, trims, vref):
    """Even and odd thresholds in slicer-input volts: the preamp amplifies pad - vref, and the residual offset
    after trim adds at its output."""
    tap = params.vref_taps_v[vref] * gain
    return tap + trims["even"].residual_mv * 1e-3, tap + trims["odd"].residual_mv * 1e-3


def start_vref(params, channel):
    if channel in params.vref_start:
        return params.vref_start[channel]
    return int(np.argmin(np.abs(params.vref_taps_v - MID_LEVEL_V[channel])))


def sampling_phases(params, strobe, deskew, shift, skew_ps):
    """Even and odd sampling phases (s) after the bit boundary at the pad."""
    even = params.sample_phase_ps(strobe, deskew, "even", skew_ps) * 1e-12 + shift[0]
    odd = params.sample_phase_ps(strobe, deskew, "odd", skew_ps) * 1e-12 + shift[1]
    return even, odd


def phase_span(params, shift):
    """Earliest and latest sampling phase (s) over every strobe and deskew code and bit skew."""
    deskews = params.deskew_ps(np.arange(DESKEW_CODES))
    low = min(params.even_coarse_ps.min(), params.odd_coarse_ps.min()) + deskews.min()
    high = max(params.even_coarse_ps.max(), params.odd_coarse_ps.max()) + params.strobe_fine_ps.max() \
        + deskews.max()
    low = (low - params.dq_delay_ps - params.skew_ps.max()) * 1e-12 + min(shift)
    high = (high - params.dq_delay_ps - params.skew_ps.min()) * 1e-12 + max(shift)
    return low, high


def strobe_pass_map(params, decisions, thresholds, shift):
    """Pass probability and checker phase (bit, strobe code) with every deskew at its reset value."""
    codes = np.arange(STROBE_CODES)
    probability = np.empty((BITS, STROBE_CODES))
    phase = np.empty((BITS, STROBE_CODES), dtype=int)
    for b in range(BITS):
        even, odd = sampling_phases(params, codes, DESKEW_RESET, shift, params.skew_ps[b])
        probability[b], phase[b] = pass_probability(decisions, even, odd, thresholds[0], thresholds[1])

        # A stuck DQ gives the checker an all-zero seed, which it rejects
        if params.dead[b]:
            probability[b] = 0.0
    return probability, phase


def train(params, pulses, channel, draws=DRAWS, seed=1):
    gain = pulses.gain

    # Offset calibration, each comparator on its own offset
    trims = {
        "even": calibrate(params.even_offset_mv, params.slicer_trim_step_mv, params.slicer_noise_mv),
        "odd": calibrate(params.odd_offset_mv, params.slicer_trim_step_mv, params.slicer_noise_mv),
        "dqs": calibrate(params.dqs_offset_mv, params.dqs_trim_step_mv, params.dqs_noise_mv),
    }
    shift = pulses.strobe_shift(trims["dqs"].residual_mv * 1e-3)

    def thresholds(vref):
        return slicer_thresholds(params, gain, trims, vref)

    # Strobe sweeps at the starting vref
    vref_start = start_vref(params, channel)
    low, high = phase_span(params, shift)
    decisions = PatternDecisions(pulses, params.rj_ps * 1e-12, low, high)
    probability, phase = strobe_pass_map(params, decisions, thresholds(vref_start), shift)
    nominal = probability > 0.5
    timing = timing_rule((nominal, phase), (nominal, phase))

    # Phase check and vref centring at the trained timing
    phase_flag, vref, vref_error, vref_pass = vref_centring(params, decisions, timing, thresholds, shift, vref_start)

    result = Result(channel, trims, timing, phase_flag, vref, vref_error, vref_start,
                    dict(zip(("even", "odd"), thresholds(vref))), shift)
    result.probability = noise_probabilities(result, probability, phase, vref_pass, draws, seed)
    return result, decisions


def bit_phases(params, timing, shift, b):
    return sampling_phases(params, timing.strobe, timing.deskew[b], shift, params.skew_ps[b])


def vref_centring(params, decisions, timing, thresholds, shift, vref_start):
    """Phase flags, vref code, vref error flag and the byte's pass probability at each vref code."""
    phase_flag = [False] * BITS
    if timing.error:
        return phase_flag, vref_start, False, None

    levels = np.array([thresholds(v) for v in range(VREF_CODES)])
    counted = []
    for b in range(BITS):
        if timing.dead[b]:
            continue
        even, odd = bit_phases(params, timing, shift, b)
        _, locked = decisions.error_probability(even, levels[vref_start, 0])
        m = locked[0]
        phase_flag[b] = bool(m != timing.byte_phase)
        if not phase_flag[b]:
            counted.append(b)

    byte_pass = np.ones(VREF_CODES)
    for b in counted:
        even, odd = bit_phases(params, timing, shift, b)
        p, _ = pass_probability(decisions, np.full(VREF_CODES, even), np.full(VREF_CODES, odd),
                                levels[:, 0], levels[:, 1])
        byte_pass *= p
    vref = centre_of_widest(byte_pass > 0.5)
    if vref is None:
        return phase_flag, vref_start, True, byte_pass
    return phase_flag, vref, False, byte_pass


def noise_probabilities(result, probability, phase, vref_pass, draws, seed):
    """Probability that noise moves each code by more than one step, or changes each flag, by redrawing the pass
    maps of both strobe sweeps and of the vref sweep."""
    out = {}
    for name, trim in result.trims.items():
        out[f"trim_{name}"] = trim.p_code
        out[f"trim_{name}_flag"] = trim.p_flag

    timing = result.timing
    uncertain = (probability > 1e-12) & (probability < 1 - 1e-12)
    counts = {"strobe": 0, "timing_error": 0}
    for b in range(BITS):
        for key in ("deskew", "dead", "clipped", "edge"):
            counts[f"{key}[{b}]"] = 0
    if uncertain.any():
        rng = np.random.default_rng(seed)
        for _ in range(draws):
            first = rng.random(probability.shape) < probability
            second = rng.random(probability.shape) < probability
            drawn = timing_rule((first, phase), (second, phase))
            counts["timing_error"] += drawn.error != timing.error
            counts["strobe"] += abs(drawn.strobe - timing.strobe) > 1
            for b in range(BITS):
                counts[f"deskew[{b}]"] += abs(drawn.deskew[b] - timing.deskew[b]) > 1
                counts[f"dead[{b}]"] += drawn.dead[b] != timing.dead[b]
                counts[f"clipped[{b}]"] += drawn.clipped[b] != timing.clipped[b]
                counts[f"edge[{b}]"] += drawn.edge[b] != timing.edge[b]
    for key, count in counts.items():
        out[key] = count / draws

    vref_moves = 0
    if vref_pass is not None and ((vref_pass > 1e-12) & (vref_pass < 1 - 1e-12)).any():
        rng = np.random.default_rng(seed + 1)
        for _ in range(draws):
            code = centre_of_widest(rng.random(VREF_CODES) < vref_pass)
            vref_moves += code is None or abs(code - result.vref) > 1
    out["vref"] = vref_moves / draws
    return out
