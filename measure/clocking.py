"""Figures of the clocking bench: duty trim step, demux flop margins and the PRBS7 burst through the demux."""

import argparse
import sys

import numpy as np

from measure.bits import compare, crossings, sample_words, word_window
from measure.prbs import PERIOD, prbs7
from measure.waveform import read_wrdata

# demux flops as (name, data node, clock node)
DEMUX_FLOPS = (
    ("phase", "xdemux.phase_n", "even"),
    ("even", "qe", "xdemux.odd_late"),
    ("even_early", "xdemux.even_held", "xdemux.phase_n"),
    ("odd_early", "qo", "xdemux.phase_n"),
    ("even_first", "xdemux.even_early", "xdemux.phase"),
    ("odd_first", "xdemux.odd_early", "xdemux.phase"),
    ("even_second", "xdemux.even_held", "xdemux.phase"),
    ("odd_second", "qo", "xdemux.phase"),
) + tuple((f"first{n}", f"xdemux.group{n}", "ck4") for n in range(4)) \
  + tuple((f"second{n + 4}", f"xdemux.group{n}", "ck4b") for n in range(4)) \
  + tuple((f"word{n}", f"xdemux.first{n}", "ck4b") for n in range(4))


def data_netlist(even_first, odd_first, period, stop, amplitude, edge=100e-12):
    """Two PWL sources (vdata_p from cm to sp, vdata_n from cm to sn) carrying PRBS7 from the all-ones seed.

    Bit 2k is centred on the even sampling instant even_first + k * period and bit 2k + 1 on the odd one,
    so the even slicer takes the first bit. Each bit changes midway between its neighbours' instants with a
    linear ramp of edge, and sp - sn is +amplitude for a one and -amplitude for a zero.
    """
    if not 0 < amplitude < 1:
        raise ValueError(f"amplitude {amplitude} V is out of range")
    if not even_first < odd_first < even_first + period:
        raise ValueError("the odd instant must fall within the period after the even one")
    if not 0 < edge < min(odd_first - even_first, even_first + period - odd_first):
        raise ValueError(f"edge {edge} s does not fit between the sampling instants")
    pattern = prbs7(PERIOD)

    def instant(n):
        return (even_first if n % 2 == 0 else odd_first) + (n // 2) * period

    first = -2 * (int(max(even_first, 0) // period) + 2)
    level = pattern[first % PERIOD]
    points = [(0.0, level)]
    n = first + 1
    while instant(n - 1) < stop:
        boundary = (instant(n - 1) + instant(n)) / 2
        bit = pattern[n % PERIOD]
        if bit != level and boundary - edge / 2 > 0:
            points += [(boundary - edge / 2, level), (boundary + edge / 2, bit)]
        elif bit != level:
            points = [(0.0, bit)]
        level = bit
        n += 1

    lines = ["* PRBS7 at the slicer inputs, even bit first"]
    for name, sign in (("p", 1), ("n", -1)):
        corners = " ".join(f"{t * 1e12:.4f}p {sign * (value - 0.5) * amplitude:.6g}" for t, value in points)
        node = "sp" if sign > 0 else "sn"
        lines.append(f"vdata_{name} {node} cm pwl({corners})")
    return "\n".join(lines) + "\n"


def sent_bits(count):
    """Bits that the slicers take together, in time order."""
    return prbs7(count)


def flop_margins(t, data, clock, vdd, start):
    """Smallest setup and hold (s) of one flop over its rising clock edges after start.

    Setup is the time from the last data change to the edge, hold from the edge to the next data change,
    over the edges that have a data change on that side.
    """
    edges = crossings(t, clock, vdd / 2, rising=True)
    edges = edges[edges >= start]
    changes = crossings(t, data, vdd / 2)
    if len(edges) == 0:
        raise ValueError("the clock has no rising edge after the start")
    if len(changes) == 0:
        raise ValueError("the data never changes")
    setup = [edge - changes[changes < edge][-1] for edge in edges if np.any(changes < edge)]
    hold = [changes[changes > edge][0] - edge for edge in edges if np.any(changes > edge)]
    if not setup or not hold:
        raise ValueError("no clock edge with a data change on both sides")
    return min(setup), min(hold)


def clock_to_q(t, clock, q, vdd, start):
    """Longest time (s) from a rising clock edge to the next change of q, over the changes after start."""
    edges = crossings(t, clock, vdd / 2, rising=True)
    changes = crossings(t, q, vdd / 2)
    changes = changes[(changes >= start) & (changes > edges[0])] if len(edges) else changes[:0]
    if len(changes) == 0:
        raise ValueError("the slicer output never changes after a clock edge")
    return max(change - edges[edges < change][-1] for change in changes)


def duty_figures(skews):
    """Duty trim step (s), range in steps below and above code 8, and the smallest and largest single step.

    skews are the odd clock's delay against the even clock's half period at codes 0 to 15.
    """
    skews = np.asarray(skews, dtype=float)
    if skews.shape != (16,):
        raise ValueError(f"need 16 codes, got {skews.shape}")
    steps = np.diff(skews)
    step = (skews[15] - skews[0]) / 15
    if step <= 0:
        raise ValueError("a higher duty code does not delay the odd clock")
    below = (skews[0] - skews[8]) / step
    above = (skews[15] - skews[8]) / step
    return step, below, above, steps.min(), steps.max()


def demux_figures(wavefile, vdd, start, stop, bits):
    names = ["rxclk"] + [f"rxd{n}" for n in range(8)] + ["i_blocks"]
    names += sorted({node for _, data, clock in DEMUX_FLOPS for node in (data, clock)})
    wave = read_wrdata(wavefile, names)
    t = wave["time"]
    rxd = [wave[f"rxd{n}"] for n in range(8)]
    margins = {name: flop_margins(t, wave[data], wave[clock], vdd, start)
               for name, data, clock in DEMUX_FLOPS}
    errors, checked, offset = compare_stream(t, rxd, wave["rxclk"], vdd, start, bits)
    setup, hold = word_window(t, rxd, wave["rxclk"], vdd, start)
    power = -np.mean(wave["i_blocks"][(t >= start) & (t <= stop)]) * vdd
    delay = max(clock_to_q(t, wave[clock], wave[q], vdd, start) for clock, q in (("even", "qe"), ("odd", "qo")))
    return margins, errors, checked, offset, setup, hold, power, delay


def compare_stream(t, rxd, rxclk, vdd, start, bits):
    """Bit errors of the words sampled on rxclk edges after start against PRBS7 at its best offset in one period.

    Returns (bit_errors, bits_checked, offset)."""
    times, words = sample_words(t, rxd, rxclk, vdd)
    stream = words[times >= start].reshape(-1)
    return compare(stream, sent_bits(bits + PERIOD), 0, PERIOD - 1, bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    data = commands.add_parser("data", help="write the PRBS7 sources of the slicer inputs")
    data.add_argument("--even", type=float, required=True, help="first even sampling instant, s")
    data.add_argument("--odd", type=float, required=True, help="first odd sampling instant, s")
    data.add_argument("--period", type=float, required=True, help="strobe period, s")
    data.add_argument("--stop", type=float, required=True, help="end of the run, s")
    data.add_argument("--amplitude", type=float, required=True, help="differential, V")
    data.add_argument("--out", required=True)
    duty = commands.add_parser("duty", help="duty step from the odd clock's skew at codes 0 to 15, ps")
    duty.add_argument("skews", type=float, nargs="+")
    demux = commands.add_parser("demux", help="flop margins and bit errors of a demux run")
    demux.add_argument("wavefile")
    demux.add_argument("--vdd", type=float, required=True)
    demux.add_argument("--start", type=float, required=True, help="first rxclk edge compared, s")
    demux.add_argument("--stop", type=float, required=True, help="end of the power window, s")
    demux.add_argument("--bits", type=int, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "data":
            text = data_netlist(args.even, args.odd, args.period, args.stop, args.amplitude)
            with open(args.out, "w") as handle:
                handle.write(text)
        elif args.command == "duty":
            step, below, above, smallest, largest = duty_figures(args.skews)
            print(f"duty_step_ps = {step:.3f}")
            print(f"duty_range_below = {below:.2f}")
            print(f"duty_range_above = {above:.2f}")
            print(f"duty_step_min_ps = {smallest:.3f}")
            print(f"duty_step_max_ps = {largest:.3f}")
        else:
            margins, errors, checked, offset, setup, hold, power, delay = demux_figures(
                args.wavefile, args.vdd, args.start, args.stop, args.bits)
            for name, (flop_setup, flop_hold) in margins.items():
                print(f"{name}_setup_ps = {flop_setup * 1e12:.1f}")
                print(f"{name}_hold_ps = {flop_hold * 1e12:.1f}")
            print(f"setup_ps = {min(s for s, _ in margins.values()) * 1e12:.1f}")
            print(f"hold_ps = {min(h for _, h in margins.values()) * 1e12:.1f}")
            print(f"bit_errors = {errors}")
            print(f"bits_checked = {checked}")
            print(f"bit_offset = {offset}")
            print(f"rxd_setup_ps = {setup * 1e12:.1f}")
            print(f"rxd_hold_ps = {hold * 1e12:.1f}")
            print(f"power_mw = {power * 1e3:.4f}")
            print(f"clock_to_q_ps = {delay * 1e12:.1f}")
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
