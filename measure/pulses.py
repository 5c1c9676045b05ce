"""python3 -m measure.pulses WAVES --vdd V [--start T | --burst PAD] NAME=SENT ...: clock edges against those sent."""

import argparse
import sys

import numpy as np

from measure.bits import crossings
from measure.waveform import read_wrdata


def pulse_counts(t, vectors, vdd, sent, start=0.0):
    """Rising edges of each vector from start on, and the sum of their differences from sent."""
    counted = {name: int(sum(crossings(t, vectors[name], vdd / 2, rising=True) >= start)) for name in sent}
    return counted, sum(abs(counted[name] - sent[name]) for name in sent)


def pad_edges(t, pad, threshold):
    """Times where a differential pad voltage passes +threshold after -threshold, or the reverse.

    The first excursion only sets the state, so an idle pair near zero and the earlier postamble add no edge.
    """
    if threshold <= 0:
        raise ValueError(f"the pad threshold must be positive, got {threshold}")
    pad = np.asarray(pad, dtype=float)
    level = np.where(pad > threshold, 1, np.where(pad < -threshold, -1, 0))
    changes = np.flatnonzero(level != 0)
    if not len(changes):
        return np.array([])
    states = level[changes]
    flips = changes[1:][states[1:] != states[:-1]]
    return np.asarray(t, dtype=float)[flips]


def burst_counts(t, vectors, level, pad_times, sent, period):
    """Edges of each vector in the burst, aligned on the burst's last edge.

    A node's delay is its last crossing after the pad's last edge, the postamble, which every pulse that
    arrived has left behind. Its edges are counted from half a period before the first pad edge plus that
    delay, so a lost first pulse shows as a missing edge and an edge of the earlier postamble is never
    counted. sent holds the crossings expected at each node (two a pulse for a clock, one for a divider
    stage). Returns {name: (counted, lost, first, narrowest)}: lost = sent - counted, first the delay of the
    first counted edge against the first pad edge plus the node's delay (0 when no pulse is lost), and
    narrowest the shortest time between two counted edges, the narrowest pulse of either level (0 with
    fewer than two edges, a pulse that never arrived).
    """
    if len(pad_times) < 2:
        raise ValueError(f"the pad has {len(pad_times)} edges, a burst needs two or more")
    result = {}
    for name, expected in sent.items():
        edges = crossings(t, vectors[name], level)
        if not len(edges) or edges[-1] < pad_times[-1]:
            result[name] = (0, expected, float("nan"), 0.0)
            continue
        delay = edges[-1] - pad_times[-1]
        counted = edges[edges >= pad_times[0] + delay - period / 2]
        narrowest = float(np.diff(counted).min()) if len(counted) > 1 else 0.0
        result[name] = (len(counted), expected - len(counted), float(counted[0] - pad_times[0] - delay), narrowest)
    return result


def odd_against_even(t, pad, even, odd, vdd, period, settled):
    """Odd clock's delay from the pad's falling crossings less the even clock's from its rising ones, s.

    The pad is timed by its first four rising and falling zero crossings after settled, and the clocks by
    their last four rising edges, the burst's settled end. The path holds whole periods, so each delay is
    taken modulo the period, as a circular mean, and the difference is brought within half a period of
    zero.
    """
    def phase_of(times, reference=0.0):
        return np.angle(np.exp(2j * np.pi * (times - reference) / period).mean()) / (2 * np.pi) * period

    rising = crossings(t, pad, 0.0, rising=True)
    falling = np.setdiff1d(crossings(t, pad, 0.0), rising)
    rising, falling = rising[rising >= settled][:4], falling[falling >= settled][:4]
    if len(rising) < 4 or len(falling) < 4:
        raise ValueError(f"the pad has fewer than four rising and four falling crossings after {settled:g} s")
    delays = []
    for clock, references in ((even, rising), (odd, falling)):
        edges = crossings(t, clock, vdd / 2, rising=True)[-4:]
        if len(edges) < 4:
            raise ValueError("a slicer clock has fewer than four rising edges")
        delays.append(phase_of(edges, phase_of(references)))
    return float((delays[1] - delays[0] + period / 2) % period - period / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wavefile")
    parser.add_argument("expected", nargs="+", help="NAME=SENT, a vector and the rising edges sent to it")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0, help="count edges from this time on, s")
    parser.add_argument("--burst", metavar="PAD",
                        help="count both edges of each vector over the burst that the differential vector PAD "
                             "carries, SENT crossings expected")
    parser.add_argument("--pad-threshold", type=float, default=0.02, help="PAD's edge threshold, V")
    parser.add_argument("--period", type=float, default=1e-9, help="strobe period, s")
    parser.add_argument("--skew", nargs=3, metavar=("EVEN", "ODD", "SETTLED"),
                        help="with --burst, also the odd clock against the even one from SETTLED s on")
    args = parser.parse_args(argv)
    try:
        sent = {}
        for item in args.expected:
            name, _, count = item.partition("=")
            if not name or not count.isdigit():
                raise ValueError(f"{item!r} is not NAME=SENT")
            sent[name] = int(count)
        if args.burst:
            wave = read_wrdata(args.wavefile, [args.burst] + list(sent))
            pad = pad_edges(wave["time"], wave[args.burst], args.pad_threshold)
            counts = burst_counts(wave["time"], wave, args.vdd / 2, pad, sent, args.period)
            if args.skew:
                even, odd, settled = args.skew
                clocks = read_wrdata(args.wavefile, [even, odd])
                skew = odd_against_even(wave["time"], wave[args.burst], clocks[even], clocks[odd], args.vdd,
                                        args.period, float(settled))
        else:
            wave = read_wrdata(args.wavefile, list(sent))
            counted, wrong = pulse_counts(wave["time"], wave, args.vdd, sent, args.start)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.burst:
        print(f"pad_edges = {len(pad)}")
        for name, (count, lost, first, narrowest) in counts.items():
            key = name.replace(".", "_")
            print(f"{key}_edges = {count}")
            print(f"{key}_edges_lost = {lost}")
            print(f"{key}_first_edge_ps = {first * 1e12:.1f}")
            print(f"{key}_narrowest_ps = {narrowest * 1e12:.1f}")
        print(f"edges_lost = {sum(abs(lost) for _, lost, _, _ in counts.values())}")
        if args.skew:
            print(f"odd_against_even_ps = {skew * 1e12:.1f}")
        return 0
    for name, count in counted.items():
        print(f"{name.replace('.', '_')}_pulses = {count}")
    print(f"pulses_wrong = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
