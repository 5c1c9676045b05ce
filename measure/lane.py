"""Figures of a transistor lane run: bit errors, energy per bit and eye width at the slicer input."""

import argparse
import sys

import numpy as np

from measure.bits import check_lane, crossings, errors_from, latency_ui, read_bits, received_stream, word_window
from measure.energy import energy_by_group, energy_per_bit
from measure.eye import eye_height, eye_width
from measure.waveform import read_wrdata


def duty_error(t, even, odd, vdd, ui, start, stop):
    """Mean time from each even clock's rising edge to the next odd one, less one UI, over start .. stop.

    Positive when the odd slicer samples late.
    """
    even_edges = crossings(t, even, vdd / 2, rising=True)
    odd_edges = crossings(t, odd, vdd / 2, rising=True)
    even_edges = even_edges[(even_edges >= start) & (even_edges <= stop)]
    gaps = []
    for edge in even_edges:
        later = odd_edges[odd_edges > edge]
        if len(later) and later[0] - edge < 2 * ui:
            gaps.append(later[0] - edge)
    if len(gaps) < 4:
        raise ValueError(f"only {len(gaps)} even clock edges with an odd edge after them between {start:g} "
                         f"and {stop:g} s")
    return float(np.mean(gaps)) - ui


def strobe_pulses(t, even, vdd, t0, ui, count, preamble, strobe_phase=0):
    """Even clock pulses missing against those sent, and the delay of the first data edge of DQS_t.

    The burst's DQS_t rises preamble times before bit 0 and then at the start of every even bit, or of every
    odd bit with strobe_phase 1, so the clock edge of bit strobe_phase is the (preamble + 1)-th rising edge
    when none is lost. Returns (lost, delay), the delay taken from the start of that bit; lost is negative
    where the clock has more pulses than were sent.
    """
    if preamble < 1:
        raise ValueError(f"a burst needs a preamble, got {preamble} periods")
    if strobe_phase not in (0, 1):
        raise ValueError(f"strobe phase must be 0 or 1, got {strobe_phase}")
    edges = crossings(t, even, vdd / 2, rising=True)
    sent = preamble + (count + 1 - strobe_phase) // 2
    if len(edges) <= preamble:
        raise ValueError(f"{len(edges)} even clock edges, the burst sent {sent}")
    return sent - len(edges), float(edges[preamble] - t0 - strobe_phase * ui)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wavefile")
    parser.add_argument("bitsfile")
    parser.add_argument("--settle", type=float, required=True, help="start of compare and windows, s")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--stop", type=float, help="end of the energy and eye window, s (default: end of run)")
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--t0", type=float, default=1e-9, help="start of the first sent bit, s")
    parser.add_argument("--bits", type=int, help="bits to compare (default: every one that fits)")
    parser.add_argument("--first-bit", type=int,
                        help="compare from this sent bit on, after aligning on every bit that fits")
    parser.add_argument("--max-latency", type=int, default=120, help="bits searched for the lane latency")
    parser.add_argument("--delay", type=float, default=0.0, help="sampling delay after each rxclk edge, s")
    parser.add_argument("--rxd", default=",".join(f"rxd{n}" for n in range(8)))
    parser.add_argument("--rxclk", default="rxclk")
    parser.add_argument("--supply", default="i_vdd", help="current of the lane supply source")
    parser.add_argument("--groups", help="currents of the block groups' own supplies, comma-separated, for the "
                        "energy by block (each name less its i_ prefix names its figure)")
    parser.add_argument("--eye", default="pdiff", help="differential preamplifier output")
    parser.add_argument("--threshold", type=float, default=0.0)
    parser.add_argument("--clocks", help="even and odd slicer clocks, comma-separated, for the duty error")
    parser.add_argument("--strobe-phase", type=int, default=0, help="1: DQS_t rises at the start of odd bits")
    parser.add_argument("--preamble", type=int, default=0,
                        help="strobe periods before bit 0, for the even clock's pulse count (with --clocks)")
    args = parser.parse_args(argv)

    rxd_names = args.rxd.split(",")
    clocks = args.clocks.split(",") if args.clocks else []
    try:
        if len(clocks) not in (0, 2):
            raise ValueError(f"--clocks takes two names, not {args.clocks!r}")
        groups = args.groups.split(",") if args.groups else []
        wave = read_wrdata(args.wavefile, rxd_names + [args.rxclk, args.supply, args.eye] + clocks + groups)
        sent = read_bits(args.bitsfile)
        t = wave["time"]
        stop = t[-1] if args.stop is None else args.stop

        rxd = [wave[name] for name in rxd_names]
        if args.first_bit is None:
            errors, checked, offset = check_lane(t, rxd, wave[args.rxclk], sent, args.vdd, args.settle, args.t0,
                                                 args.ui, args.bits, args.max_latency, args.delay)
            first = offset
        else:
            if args.bits is None:
                raise ValueError("--first-bit needs --bits")
            _, _, offset = check_lane(t, rxd, wave[args.rxclk], sent, args.vdd, args.settle, args.t0, args.ui,
                                      None, args.max_latency, args.delay)
            stream, _ = received_stream(t, rxd, wave[args.rxclk], args.vdd, args.settle, args.t0, args.ui,
                                        args.delay)
            first, checked = args.first_bit, args.bits
            errors = errors_from(stream, sent, offset, first, checked)
        setup, hold = word_window(t, rxd, wave[args.rxclk], args.vdd, args.settle)
        latency = latency_ui(t, wave[args.rxclk], args.vdd, args.settle, offset, args.t0, args.ui, args.delay)
        energy = energy_per_bit(t, wave[args.supply], args.vdd, args.settle, stop, 1 / args.ui)
        by_group = energy_by_group(t, {name: wave[name] for name in groups}, args.vdd, args.settle, stop,
                                   1 / args.ui) if groups else {}
        width = eye_width(t, wave[args.eye], args.ui, args.threshold, args.settle, stop)
        height = eye_height(t, wave[args.eye], args.ui, args.threshold, args.settle, stop)
        if clocks:
            duty = duty_error(t, wave[clocks[0]], wave[clocks[1]], args.vdd, args.ui, args.settle, stop)
            if args.preamble:
                lost, first_clock = strobe_pulses(t, wave[clocks[0]], args.vdd, args.t0, args.ui, len(sent),
                                                  args.preamble, args.strobe_phase)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"bit_errors = {errors}")
    print(f"bits_checked = {checked}")
    print(f"bit_offset = {offset}")
    print(f"first_bit = {first}")
    print(f"latency_ui = {latency:.3f}")
    print(f"rxd_setup_ps = {setup * 1e12:.1f}")
    print(f"rxd_hold_ps = {hold * 1e12:.1f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    for name, value in by_group.items():
        label = name[2:] if name.startswith("i_") else name
        print(f"energy_{label}_pj_per_bit = {value * 1e12:.4f}")
    print(f"eye_width_ps = {width * 1e12:.2f}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    if clocks:
        print(f"duty_error_ps = {duty * 1e12:.2f}")
        if args.preamble:
            print(f"strobe_pulses_lost = {lost}")
            print(f"first_data_clock_ps = {first_clock * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
