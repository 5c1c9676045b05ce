"""Bit compare of the lane's deserialised words against the PRBS7 that was sent."""

import numpy as np


def read_bits(path):
    """Sent bits from a file of one 0 or 1 a line."""
    try:
        with open(path) as handle:
            fields = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    if not fields:
        raise ValueError(f"{path}: no bits")
    bad = [field for field in fields if field not in ("0", "1")]
    if bad:
        raise ValueError(f"{path}: {bad[0]!r} is not a bit")
    return np.array([int(field) for field in fields], dtype=np.int8)


def crossings(t, v, level):
    """Times where v crosses level in either direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = v[index] / (v[index] - v[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_words(t, rxd, rxclk, vdd, delay=0.0):
    """Sample the word lines at every rxclk edge, rising and falling, plus delay.

    Returns the sample times and a (words, 8) array of bits, rxd[0] first.
    """
    times = crossings(t, rxclk, vdd / 2) + delay
    times = times[times <= t[-1]]
    words = np.array([np.interp(times, t, line) > vdd / 2 for line in rxd], dtype=np.int8).T
    return times, words.reshape(len(times), len(rxd))


def compare(received, sent, first, last, count=None):
    """Fewest errors of received against sent[offset:], offset in first..last.

    Every offset is checked over the same count bits, so their error counts are comparable.
    Returns (bit_errors, bits_checked, offset).
    """
    received = np.asarray(received)
    sent = np.asarray(sent)
    first = max(first, 0)
    if last < first:
        raise ValueError(f"empty offset window {first}..{last}")
    room = min(len(received), len(sent) - last)
    if count is None:
        count = room
    if count < 1 or count > room:
        raise ValueError(f"asked for {count} bits, the window {first}..{last} leaves {room} "
                         f"of {len(received)} received and {len(sent)} sent")

    errors = [np.count_nonzero(received[:count] != sent[offset:offset + count])
              for offset in range(first, last + 1)]
    best = int(np.argmin(errors))
    return int(errors[best]), int(count), first + best


def check_lane(t, rxd, rxclk, sent, vdd, settle, t0, ui, count=None, max_latency=120, delay=0.0):
    """Bit errors of a lane run: (bit_errors, bits_checked, offset).

    The first word sampled after settle can hold sent bits no later than the one on the driver at
    that instant. We search max_latency bits back from there, which stays below the PRBS7 period
    so that the offset found is unique.
    """
    times, words = sample_words(t, rxd, rxclk, vdd, delay)
    keep = times >= settle
    if not np.any(keep):
        raise ValueError(f"no rxclk edge after settle {settle:g} s")
    stream = words[keep].reshape(-1)

    latest = int(np.floor((times[keep][0] - t0) / ui)) - (len(rxd) - 1)
    return compare(stream, sent, latest - max_latency, latest, count)
