"""Bit compare of the lane's deserialised words against the PRBS7 that was sent."""

import numpy as np

from measure.prbs import PERIOD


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


def crossings(t, v, level, rising=False):
    """Times where v crosses level, in either direction or only rising, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v >= 0
    changed = above[1:] != above[:-1]
    index = np.flatnonzero(changed & above[1:] if rising else changed)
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


def received_stream(t, rxd, rxclk, vdd, settle, t0, ui, delay=0.0):
    """Bits of the words sampled after settle, in order, and the latest sent index that the first word can hold.

    The first word sampled after settle can hold sent bits no later than the one on the driver at that instant.
    """
    times, words = sample_words(t, rxd, rxclk, vdd, delay)
    keep = times >= settle
    if not np.any(keep):
        raise ValueError(f"no rxclk edge after settle {settle:g} s")
    latest = int(np.floor((times[keep][0] - t0) / ui)) - (len(rxd) - 1)
    return words[keep].reshape(-1), latest


def check_lane(t, rxd, rxclk, sent, vdd, settle, t0, ui, count=None, max_latency=120, delay=0.0):
    """Bit errors of a lane run: (bit_errors, bits_checked, offset).

    We search max_latency bits back from the latest index the first word can hold, which stays below the PRBS7
    period so that the offset found is unique.
    """
    stream, latest = received_stream(t, rxd, rxclk, vdd, settle, t0, ui, delay)
    return compare(stream, sent, latest - max_latency, latest, count)


def errors_from(stream, sent, offset, first, count):
    """Bit errors over sent bits first .. first + count - 1, with the stream aligned at offset."""
    skip = first - offset
    if skip < 0 or skip + count > len(stream) or first + count > len(sent):
        raise ValueError(f"sent bits {first} to {first + count - 1} are not all in the received stream "
                         f"(aligned at {offset}, {len(stream)} bits) and the {len(sent)} sent")
    return int(np.count_nonzero(np.asarray(stream)[skip:skip + count] != np.asarray(sent)[first:first + count]))


def latency_ui(t, rxclk, vdd, settle, offset, t0, ui, delay=0.0, word_bits=8):
    """Time in UI from the end of the first compared word's last bit at the driver to the rxclk edge that
    delivers it. offset is the sent index of that word's first bit, as check_lane returns it."""
    times = crossings(t, rxclk, vdd / 2) + delay
    times = times[times >= settle]
    if len(times) == 0:
        raise ValueError(f"no rxclk edge after settle {settle:g} s")
    return (times[0] - t0) / ui - (offset + word_bits)


def slicer_coverage(runs, period=PERIOD):
    """Distinct pairs of PRBS7 position and slicer that a set of runs compared.

    Each run is (start, strobe_phase, offset, count): the run sent the sequence from position start, DQS rose at
    the start of bits of parity strobe_phase, and bits offset .. offset + count - 1 were compared. A bit's
    slicer is fixed by the parity of its index plus the strobe phase.
    """
    pairs = set()
    for start, phase, offset, count in runs:
        if count < 0 or offset < 0:
            raise ValueError(f"bad run {start, phase, offset, count}")
        for index in range(offset, offset + count):
            pairs.add(((start + index) % period, (index + phase) % 2))
    return len(pairs)


def word_window(t, rxd, rxclk, vdd, t_start):
    """Smallest time (s) from any rxd change to the next rxclk edge (setup) and from an rxclk edge to the next
    rxd change (hold), over the edges after t_start that have an rxd change on both sides."""
    edges = crossings(t, rxclk, vdd / 2)
    edges = edges[edges >= t_start]
    changes = np.sort(np.concatenate([crossings(t, line, vdd / 2) for line in rxd]))
    changes = changes[changes >= t_start]
    if len(edges) < 2 or len(changes) == 0:
        raise ValueError("too few rxclk edges or rxd changes to time the word window")
    setup, hold = [], []
    for edge in edges:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before) and len(after):
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise ValueError("no rxclk edge with an rxd change on both sides")
    return min(setup), min(hold)
