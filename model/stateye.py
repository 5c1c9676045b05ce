"""Statistical eye at the slicer input: ISI and crosstalk distributions with random jitter."""

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr

TARGET_BER = 1e-12
Q_TARGET = 7.03
PHASE_STEP = 1e-12
BINS_PER_PEAK = 2000


@dataclass
class Eye:
    phases: np.ndarray       # s from the pad bit boundary, cursor bit in 0..ui
    thresholds: np.ndarray   # slicer-input volts
    ber: np.ndarray          # (phases, thresholds), jitter included
    ui: float


def gaussian_kernel(sigma, step):
    """Weights of a Gaussian over +-8 sigma on a grid, each the probability mass of its cell."""
    half = int(np.ceil(8 * sigma / step))
    edges = (np.arange(-half, half + 2) - 0.5) * step
    return np.diff(ndtr(edges / sigma))


def cursors(pulses, phases):
    """Cursor values (cursor, phase) of the victim and both aggressors; victim row of cursor 0 is the decided bit."""
    index = pulses.cursor_range(np.min(phases), np.max(phases))
    times = phases[None, :] + index[:, None] * pulses.ui
    victim = pulses.sample(pulses.through, times)
    aggressors = [pulses.sample(wave, times) for wave in pulses.aggressors]
    return index, victim, aggressors


def error_rate_without_jitter(main, others, thresholds, step):
    """Error rate (phases, thresholds) of an equiprobable bit with cursor main, against the full distribution of
    independent equiprobable bits with cursors others (cursor, phase)."""
    rates = np.empty((len(main), len(thresholds)))
    for p in range(len(main)):
        values = others[:, p]
        shifts = np.rint(values / step).astype(int)
        shifts = shifts[shifts != 0]
        low = shifts[shifts < 0].sum()
        high = shifts[shifts > 0].sum()

        # Sum of bits times cursors, built up one bit at a time
        pdf = np.zeros(high - low + 1)
        pdf[-low] = 1.0
        for shift in shifts:
            moved = 0.5 * pdf
            if shift > 0:
                moved[shift:] += 0.5 * pdf[:-shift]
            else:
                moved[:shift] += 0.5 * pdf[-shift:]
            pdf = moved

        # Rounding each cursor to a bin moves the mean, so we put the mean back
        correction = 0.5 * (values.sum() - step * np.rint(values / step).sum())
        levels = (np.arange(low, high + 1) * step) + correction
        below = np.concatenate(([0.0], np.cumsum(pdf)))
        above = np.concatenate((np.cumsum(pdf[::-1])[::-1], [0.0]))
        one_low = below[np.searchsorted(levels, thresholds - main[p], side="left")]
        zero_high = above[np.searchsorted(levels, thresholds, side="right")]
        rates[p] = 0.5 * one_low + 0.5 * zero_high
    return np.clip(rates, 0.0, 1.0)


def statistical_eye(pulses, thresholds, rj, phase_step=PHASE_STEP):
    """Error rate over one UI of phase (with margin) at each slicer-input threshold, rj rms on the sampling phase."""
    ui = pulses.ui
    kernel = gaussian_kernel(rj, phase_step)
    margin = (len(kernel) // 2) * phase_step
    phases = np.arange(-0.3 * ui - margin, 1.3 * ui + margin + phase_step / 2, phase_step)

    index, victim, aggressors = cursors(pulses, phases)
    main = victim[index == 0][0]
    others = np.vstack([victim[index != 0]] + aggressors)
    keep = np.abs(others).max(axis=1) > 1e-7
    step = np.abs(pulses.through).max() / BINS_PER_PEAK

    without = error_rate_without_jitter(main, others[keep], np.atleast_1d(thresholds), step)
    with_jitter = np.apply_along_axis(lambda column: np.convolve(column, kernel, mode="same"), 0, without)
    inner = slice(len(kernel) // 2, len(phases) - len(kernel) // 2)
    return Eye(phases=phases[inner], thresholds=np.atleast_1d(thresholds), ber=with_jitter[inner], ui=ui)


def fold(phase, ui):
    """Phase of a sampling instant within the UI of the bit it decides."""
    return np.mod(phase, ui)


def run_around(mask, k):
    """First and last index of the run of true entries of mask that holds index k, or None if mask[k] is false."""
    if not mask[k]:
        return None
    first = k
    while first > 0 and mask[first - 1]:
        first -= 1
    last = k
    while last < len(mask) - 1 and mask[last + 1]:
        last += 1
    return first, last


def open_interval(phases, ber, at, target=TARGET_BER):
    """Edges (s) of the run of phases around at whose error rate stays at or below target, or None if closed."""
    logs = np.log10(np.maximum(ber, 1e-300))
    level = np.log10(target)
    run = run_around(logs <= level, int(np.argmin(np.abs(phases - at))))
    if run is None:
        return None
    left, right = run

    def edge(inside, outside):
        if inside == outside:
            return phases[inside]
        share = (level - logs[inside]) / (logs[outside] - logs[inside])
        return phases[inside] + share * (phases[outside] - phases[inside])

    return edge(left, max(left - 1, 0)), edge(right, min(right + 1, len(phases) - 1))


def widest_opening(phases, ber, target=TARGET_BER):
    """Widest open run of phases (s), with its edges."""
    best = (0.0, None)
    k = 0
    while k < len(phases):
        if ber[k] <= target:
            edges = open_interval(phases, ber, phases[k], target)
            width = edges[1] - edges[0]
            if width > best[0]:
                best = (width, edges)
            k = int(np.searchsorted(phases, edges[1])) + 1
        else:
            k += 1
    return best


def trained_width(margins_by_slicer):
    """Eye width left around the trained sampling points: twice the smallest margin on either side of either
    slicer, so a centring error or duty-cycle error costs twice its size."""
    return 2 * min(min(pair) for pair in margins_by_slicer.values())


def margins(phases, ber, at, target=TARGET_BER):
    """Left and right margins (s) from a sampling phase to the eye edges, zero when the phase is closed."""
    edges = open_interval(phases, ber, at, target)
    if edges is None:
        return 0.0, 0.0
    return at - edges[0], edges[1] - at


def sampling_error(phases, ber, at, target=TARGET_BER):
    """Distance (s) from a sampling phase to the centre of its open interval, positive when late. A closed phase
    is measured against the centre of the widest opening."""
    edges = open_interval(phases, ber, at, target)
    if edges is None:
        _, edges = widest_opening(phases, ber, target)
        if edges is None:
            return float("nan")
    return at - 0.5 * (edges[0] + edges[1])
