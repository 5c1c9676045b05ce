"""DRAM model sources for the lane bench, and the list of bits that were sent."""

import argparse
import sys

import numpy as np

from measure.prbs import PERIOD, prbs7, shift

AGGRESSOR_SHIFTS = (42, 84)


def pwl_points(levels, t0, ui, edge, high, initial=0):
    """Corner points of an NRZ waveform, one level per UI from t0, at the initial level before the first bit.

    Each change is a linear ramp of length edge centred on its bit boundary.
    """
    if not 0 < edge < ui:
        raise ValueError(f"edge {edge} must be positive and shorter than the UI {ui}")
    if t0 < edge / 2:
        raise ValueError(f"t0 {t0} leaves no room for the first half edge")

    points = [(0.0, initial * high)]
    previous = initial
    for k, level in enumerate(levels):
        if level == previous:
            continue
        boundary = t0 + k * ui
        points.append((boundary - edge / 2, previous * high))
        points.append((boundary + edge / 2, level * high))
        previous = level
    return points


def source_card(name, node, points, per_line=4):
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), per_line):
        pairs = " ".join(f"{round(t * 1e12, 3):.10g}p {v:.6g}" for t, v in points[start:start + per_line])
        lines.append(f"+ {pairs}")
    lines.append("+ )")
    return "\n".join(lines)


def strobe_levels(count, strobe_phase, preamble):
    """DQS_t and DQS_c levels a UI each, from the start of the preamble to the end of the postamble.

    The preamble toggles for the given number of strobe periods before bit 0, the data part toggles at every
    bit boundary, and one UI of postamble holds DQS_t low and DQS_c high. Both legs are low before and after.
    """
    if preamble < 0:
        raise ValueError(f"preamble must not be negative, got {preamble}")
    first = -2 * preamble
    true = [int((k + strobe_phase) % 2 == 0) for k in range(first, count)] + [0]
    complement = [1 - level for level in true]
    return true + [0], complement + [0]


def stimulus(count, t0, ui, edge, high, start=0, strobe_phase=0, preamble=2, bursts=1, gap=0):
    """Include-file text with the five open-circuit sources of the DRAM model, and the DQ bits.

    Each burst carries count bits of PRBS7, the first from bit start of the sequence at t0, and the next
    burst goes on with the sequence gap UIs after the end of the postamble. DQ and the aggressors idle low
    between bursts. Both DQS legs idle low, a zero difference, and toggle for preamble strobe periods before
    each burst's bit 0. DQS_t rises at the start of bit 0, or of bit 1 with strobe_phase 1, which hands every
    bit to the other slicer. The run starts with both legs low and the last UI of an earlier burst's
    postamble (DQS_c high), at least half an edge after time zero and a whole number of UIs before the first
    preamble, which sets the DQS receiver's level after an operating point with a zero difference.
    """
    if count < 1 or bursts < 1:
        raise ValueError(f"bursts of at least 1 bit, got {bursts} of {count}")
    if start < 0 or gap < 0:
        raise ValueError(f"start bit and gap must not be negative, got {start} and {gap}")
    if strobe_phase not in (0, 1):
        raise ValueError(f"strobe phase must be 0 or 1, got {strobe_phase}")
    strobe_start = t0 - 2 * preamble * ui
    if strobe_start < edge / 2:
        raise ValueError(f"t0 {t0} leaves no room for {preamble} preamble periods")
    total = count * bursts
    pattern = prbs7(start % PERIOD + max(total, PERIOD)).astype(int)[start % PERIOD:]
    streams = [pattern[:total]] + [shift(pattern, k)[:total] for k in AGGRESSOR_SHIFTS]
    true, complement = strobe_levels(count, strobe_phase, preamble)

    # one timeline a UI from the earlier postamble on
    idle = int((strobe_start - edge / 2) // ui)
    if idle < 2:
        raise ValueError(f"t0 {t0} leaves no room for the earlier postamble before the preamble")
    lead = [0] * (2 * preamble)
    tail = [0] * (1 + gap)
    lines = [[0] * idle for _ in streams]
    true_line, complement_line = [0] * idle, [1] + [0] * (idle - 1)
    for burst in range(bursts):
        part = slice(burst * count, (burst + 1) * count)
        for line, stream in zip(lines, streams):
            line += lead + list(stream[part]) + tail
        true_line += true[:-1] + [0] * gap
        complement_line += complement[:-1] + [0] * gap
    true_line.append(0)
    complement_line.append(0)

    nodes = [("vdrv_dq", "drv_dq_oc"), ("vdrv_agg1", "drv_agg1_oc"), ("vdrv_agg2", "drv_agg2_oc"),
             ("vdrv_dqs_t", "drv_dqs_t_oc"), ("vdrv_dqs_c", "drv_dqs_c_oc")]
    cards = [f"* DRAM model, {bursts} burst(s) of {count} bits of PRBS7 from {t0 * 1e9:g} ns, UI {ui * 1e12:g} ps, "
             f"strobe phase {strobe_phase}, {preamble} preamble periods, gaps of {gap} UI"]
    for (name, node), levels in zip(nodes, lines + [true_line, complement_line]):
        cards.append(source_card(name, node, pwl_points(levels, strobe_start - idle * ui, ui, edge, high)))
    return "\n".join(cards) + "\n", streams[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--edge", type=float, default=60e-12)
    parser.add_argument("--high", type=float, default=0.5)
    parser.add_argument("--t0", type=float, default=4e-9)
    parser.add_argument("--start", type=int, default=0, help="first bit of the PRBS7 sequence sent")
    parser.add_argument("--strobe-phase", type=int, default=0, help="1: DQS rises at the start of odd bits")
    parser.add_argument("--preamble", type=int, default=2, help="toggling strobe periods before bit 0")
    parser.add_argument("--bursts", type=int, default=1, help="bursts of --bits bits each")
    parser.add_argument("--gap", type=int, default=0, help="idle UIs from one burst's postamble to the next preamble")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        text, bits = stimulus(args.bits, args.t0, args.ui, args.edge, args.high, args.start, args.strobe_phase,
                              args.preamble, args.bursts, args.gap)
        with open(args.out, "w") as handle:
            handle.write(text)
        with open(args.out + ".bits", "w") as handle:
            handle.write("".join(f"{b}\n" for b in bits))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
