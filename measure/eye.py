"""Horizontal and vertical eye opening of a data waveform."""

import numpy as np

from measure.bits import crossings


def _window(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("t and v must be 1-D arrays of the same length")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s is not inside the waveform "
                         f"{t[0]:g}..{t[-1]:g} s")
    inside = (t >= t_start) & (t <= t_stop)
    return t[inside], v[inside]


def _folded_crossings(t, v, ui, threshold):
    """Crossing times folded into one UI about their circular mean, and that mean."""
    times = crossings(t, v, threshold)
    if len(times) == 0:
        raise ValueError(f"no crossing of {threshold:g} in the window")
    angle = 2 * np.pi * np.mod(times, ui) / ui
    centre = np.angle(np.mean(np.exp(1j * angle))) * ui / (2 * np.pi)
    folded = np.mod(times - centre + ui / 2, ui) - ui / 2
    return folded, centre


def eye_width(t, v, ui, threshold, t_start, t_stop):
    """Eye width is the UI less the spread (max - min) of the threshold crossings, folded into one UI about their circular mean."""
    t, v = _window(t, v, t_start, t_stop)
    folded, _ = _folded_crossings(t, v, ui, threshold)
    return ui - (folded.max() - folded.min())


def eye_height(t, v, ui, threshold, t_start, t_stop):
    """Lowest high level less highest low level, half a UI from the mean crossing time."""
    t, v = _window(t, v, t_start, t_stop)
    _, centre = _folded_crossings(t, v, ui, threshold)
    middle = centre + ui / 2
    k = np.arange(np.ceil((t[0] - middle) / ui), np.floor((t[-1] - middle) / ui) + 1)
    samples = np.interp(middle + k * ui, t, v)
    high = samples[samples >= threshold]
    low = samples[samples < threshold]
    if len(high) == 0 or len(low) == 0:
        raise ValueError("eye centre sees only one level")
    return high.min() - low.max()
