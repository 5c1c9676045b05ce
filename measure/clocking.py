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


# Clock kinds of the demux flops for the window deck: the cell under test, how its clock net is driven,
# flops under test on a net, wire on the net (fF) and toggling flops that load the net as the rest of the
# byte does. The byte kind is ck4b across the byte, the heavier of the two.
WINDOW_KINDS = {
    "byte": ("flop", "driver", 16, 40.0, 48),
    "phase": ("flop", "inverter", 4, 3.0, 0),
    "late": ("flop", "clock_delay", 1, 1.0, 0),
    "reset": ("flop_reset", "inverter", 4, 3.0, 0),
}
WINDOW_NETS = {"byte": 1, "phase": 4, "late": 8, "reset": 2}

# Each demux flop's clock kind
FLOP_KINDS = {"phase": "reset", "even": "late", "even_early": "phase", "odd_early": "phase",
              "even_first": "phase", "odd_first": "phase", "even_second": "phase", "odd_second": "phase"}
FLOP_KINDS.update({name: "byte" for name, _, clock in DEMUX_FLOPS if clock in ("ck4", "ck4b")})

# data edges against the estimated clock pin edge, s: (first, last) for each role
SWEEP = {"setup": (-300e-12, 60e-12), "hold": (-160e-12, 200e-12)}

# clock pin delay from the source's crossing at tt, s; the other corners scale it
CLOCK_DELAY = {"driver": 90e-12, "inverter": 25e-12, "clock_delay": 150e-12}
DATA_DELAY = 25e-12

PUSHOUT = 1.1


def window_flops():
    """(name, kind, role, clock net) of every flop under test in the window deck.

    The flops of a clock net alternate between setup and hold, so both roles see the same clock."""
    flops = []
    for kind, (_, _, count, _, _) in WINDOW_KINDS.items():
        for net in range(WINDOW_NETS[kind]):
            for slot in range(count):
                index = len([f for f in flops if f[1] == kind])
                role = "setup" if index % 2 == 0 else "hold"
                flops.append((f"{kind}_{index}", kind, role, f"clock_{kind}_{net}"))
    return flops


def window_netlist(vdd, period, first, edges, scale=1.0, edge=60e-12):
    """Clock nets driven as in the demux and a data source a flop, each data edge placed at its own offset
    from the clock edge, so that together the flops of a role sweep its range once."""
    if edges < 1 or period <= 0 or scale <= 0 or vdd <= 0:
        raise ValueError("the window deck needs edges, a period, a scale and a supply above zero")
    flops = window_flops()
    lines = ["* clock sources behind 100 ohm, the complement for the inverting drivers",
             f"vclock clock_source 0 pulse(0 {vdd:g} {(first - edge / 2) * 1e12:.4f}p {edge * 1e12:.0f}p "
             f"{edge * 1e12:.0f}p {(period / 2 - edge) * 1e12:.4f}p {period * 1e12:.4f}p)",
             f"vclock_n clock_source_n 0 pulse({vdd:g} 0 {(first - edge / 2) * 1e12:.4f}p {edge * 1e12:.0f}p "
             f"{edge * 1e12:.0f}p {(period / 2 - edge) * 1e12:.4f}p {period * 1e12:.4f}p)"]
    for kind, (cell, driver, count, wire, loads) in WINDOW_KINDS.items():
        lines.append(f"\n* {kind} clocks")
        for net in range(WINDOW_NETS[kind]):
            name = f"clock_{kind}_{net}"
            if driver == "inverter":
                lines += [f"r{name} clock_source_n {name}_in 100",
                          f"XMn{name} {name} {name}_in 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 "
                          f"pd=1.86 ps=1.86 ; as the flop's q stage",
                          f"XMp{name} {name} {name}_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 "
                          f"as=0.3712 pd=3.14 ps=3.14"]
            else:
                lines += [f"r{name} clock_source {name}_in 100",
                          f"x{name} {name}_in {name} vdd 0 {'byte_clock_driver' if driver == 'driver' else driver}"]
            lines.append(f"Cw_{name} {name} 0 {wire:g}f ; wire estimate")
            lines += [f"xload_{name}_{n} load_{name}_{n}_n {name} load_{name}_{n} load_{name}_{n}_n vdd 0 flop"
                      for n in range(loads)]

    lines.append("\n* flops under test, each with its data from a q stage")
    for role in ("setup", "hold"):
        low, high = SWEEP[role]
        for kind in WINDOW_KINDS:
            chosen = [f for f in flops if f[1] == kind and f[2] == role]
            points = len(chosen) * edges
            for number, (name, _, _, net) in enumerate(chosen):
                cell = WINDOW_KINDS[kind][0]
                delay = CLOCK_DELAY[WINDOW_KINDS[kind][1]] * scale - DATA_DELAY * scale
                level = 0.0
                corners = [(0.0, level)]
                for count in range(edges):
                    index = count * len(chosen) + number
                    offset = low + (high - low) * index / max(points - 1, 1)
                    when = first + count * period + delay + offset
                    corners += [(when - edge / 2, level), (when + edge / 2, 1.0 - level)]
                    level = 1.0 - level
                pwl = " ".join(f"{t * 1e12:.4f}p {value * vdd:g}" for t, value in corners)
                reset = " 0" if cell == "flop_reset" else ""
                lines += [f"vdata_{name} data_source_{name} 0 pwl({pwl})",
                          f"rdata_{name} data_source_{name} data_in_{name} 100",
                          f"XMn_{name} d_{name} data_in_{name} 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 "
                          f"as=0.1856 pd=1.86 ps=1.86",
                          f"XMp_{name} d_{name} data_in_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 "
                          f"ad=0.3712 as=0.3712 pd=3.14 ps=3.14",
                          f"Cw_d_{name} d_{name} 0 2f ; wire estimate",
                          f"x{name} d_{name} {net}{reset} q_{name} qb_{name} vdd 0 {cell}",
                          f"cq_{name} q_{name} 0 2f"]
    return "\n".join(lines) + "\n"


def window_saves():
    """Vectors that the window deck writes."""
    flops = window_flops()
    nets = sorted({net for _, _, _, net in flops})
    return nets + [f"{prefix}_{name}" for name, _, _, _ in flops for prefix in ("d", "q")]


def flop_points(t, clock, data, q, vdd, role, start, period):
    """Each rising clock edge after start with the data change nearest to it: (offset, clock to q, passed,
    expected level).

    offset is the data change less the clock edge. A setup point must take the new level, a hold point
    keep the old one. A point passes when q holds the expected level half a period after the edge and
    crosses vdd/2 at most once, and only when it must. clock to q is nan where q stays.
    """
    if role not in ("setup", "hold"):
        raise ValueError(f"role {role!r} is neither setup nor hold")
    half = vdd / 2
    edges = crossings(t, clock, half, rising=True)
    edges = edges[(edges >= start) & (edges + period / 2 <= t[-1])]
    changes = crossings(t, data, half)
    if len(edges) == 0:
        raise ValueError("the clock has no rising edge after the start")
    if len(changes) == 0:
        raise ValueError("the data never changes")
    q_changes = crossings(t, q, half)
    points = []
    for edge in edges:
        nearest = changes[np.argmin(np.abs(changes - edge))]
        offset = nearest - edge
        if abs(offset) >= period / 2:
            continue
        before = np.interp(nearest - 20e-12, t, data) > half
        expected = (not before) if role == "setup" else before
        previous = np.interp(edge - 5e-12, t, q) > half
        settled = np.interp(edge + period / 2, t, q) > half
        moves = q_changes[(q_changes > edge - 5e-12) & (q_changes < edge + period / 2)]
        if settled != expected or len(moves) != int(previous != expected):
            points.append((offset, np.nan, False, expected))
        else:
            points.append((offset, moves[0] - edge if len(moves) else np.nan, True, expected))
    if not points:
        raise ValueError("no clock edge with a data change within half a period")
    return points


def requirement(points, role):
    """The flop's own setup (lead before the edge) or hold (lag after it), s, from its sweep points.

    A point whose clock to q exceeds PUSHOUT times the typical one of its direction fails too. The requirement is
    the nearest passing lead (setup) or lag (hold) beyond the widest failing one, so it errs by up to one sweep
    step on the safe side. The sweep must fail somewhere and pass beyond its last failure."""
    if role not in ("setup", "hold"):
        raise ValueError(f"role {role!r} is neither setup nor hold")
    offsets = np.array([p[0] for p in points], dtype=float)
    delays = np.array([p[1] for p in points], dtype=float)
    passed = np.array([p[2] for p in points], dtype=bool)
    rising = np.array([p[3] for p in points], dtype=bool)
    reach = -offsets if role == "setup" else offsets
    far = passed & np.isfinite(delays) & (reach >= np.max(reach) - 0.25 * np.ptp(reach))

    # q rises and falls at different speeds, so each direction has its own typical delay
    slow = np.zeros(len(points), dtype=bool)
    for direction in (True, False):
        typical = delays[far & (rising == direction)]
        if len(typical) == 0:
            raise ValueError(f"no {role} point far from the edge passed with q {'rising' if direction else 'falling'}")
        slow |= (rising == direction) & np.isfinite(delays) & (delays > PUSHOUT * np.median(typical))
    failed = ~passed | slow
    if not np.any(failed):
        raise ValueError(f"the {role} sweep never made the flop fail; widen it")
    worst = np.max(reach[failed])
    if not np.any(reach > worst):
        raise ValueError(f"the {role} sweep never passed beyond its last failure at {worst * 1e12:.1f} ps")
    return np.min(reach[reach > worst])


def window_figures(wavefile, vdd, start, period):
    """Setup and hold requirement (s) of each clock kind, the worst over its flops."""
    flops = window_flops()
    wave = read_wrdata(wavefile, window_saves())
    t = wave["time"]
    found = {}
    for kind in WINDOW_KINDS:
        for role in ("setup", "hold"):
            points = []
            for name, flop_kind, flop_role, net in flops:
                if flop_kind == kind and flop_role == role:
                    points += flop_points(t, wave[net], wave[f"d_{name}"], wave[f"q_{name}"], vdd, role,
                                          start, period)
            found[(kind, role)] = requirement(points, role)
    return found


def slack(margins, requirements):
    """Setup and hold slack (s) of each demux flop: its pin-to-pin margins less its kind's own setup and hold."""
    result = {}
    for name, (setup, hold) in margins.items():
        if name not in FLOP_KINDS:
            raise ValueError(f"flop {name} has no clock kind")
        kind = FLOP_KINDS[name]
        if (kind, "setup") not in requirements or (kind, "hold") not in requirements:
            raise ValueError(f"no setup and hold of the {kind} clock kind")
        result[name] = (setup - requirements[(kind, "setup")], hold - requirements[(kind, "hold")])
    return result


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


def parse_requirements(items):
    """{(kind, role): seconds} from KIND=SETUP,HOLD items in ps; every clock kind must be given once."""
    found = {}
    for item in items:
        try:
            kind, values = item.split("=")
            setup, hold = (float(value) * 1e-12 for value in values.split(","))
        except ValueError:
            raise ValueError(f"cannot read the requirement {item!r}; give KIND=SETUP,HOLD in ps") from None
        if kind not in WINDOW_KINDS or (kind, "setup") in found:
            raise ValueError(f"requirement {item!r} names an unknown or repeated clock kind")
        found[(kind, "setup")], found[(kind, "hold")] = setup, hold
    missing = sorted(set(WINDOW_KINDS) - {kind for kind, _ in found})
    if missing:
        raise ValueError(f"no setup and hold for the clock kinds {', '.join(missing)}")
    return found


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
    demux = commands.add_parser("demux", help="flop slack and bit errors of a demux run")
    demux.add_argument("wavefile")
    demux.add_argument("--vdd", type=float, required=True)
    demux.add_argument("--start", type=float, required=True, help="first rxclk edge compared, s")
    demux.add_argument("--stop", type=float, required=True, help="end of the power window, s")
    demux.add_argument("--bits", type=int, required=True)
    demux.add_argument("--requirement", action="append", default=[], metavar="KIND=SETUP,HOLD",
                       help="own setup and hold of a clock kind's flops, ps, from the window deck")
    deck = commands.add_parser("window-deck", help="write the clock nets and flops of the window deck")
    deck.add_argument("--vdd", type=float, required=True)
    deck.add_argument("--period", type=float, required=True, help="clock period, s")
    deck.add_argument("--first", type=float, required=True, help="first swept clock edge at the source, s")
    deck.add_argument("--edges", type=int, required=True, help="swept edges a flop")
    deck.add_argument("--scale", type=float, default=1.0, help="the corner's clock delays against tt")
    deck.add_argument("--out", required=True)
    commands.add_parser("window-saves", help="print the vectors that the window deck writes")
    window = commands.add_parser("window", help="setup and hold of each clock kind's flops, ps")
    window.add_argument("wavefile")
    window.add_argument("--vdd", type=float, required=True)
    window.add_argument("--start", type=float, required=True, help="first swept clock edge, s")
    window.add_argument("--period", type=float, required=True)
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
        elif args.command == "window-deck":
            text = window_netlist(args.vdd, args.period, args.first, args.edges, args.scale)
            with open(args.out, "w") as handle:
                handle.write(text)
        elif args.command == "window-saves":
            print(" ".join(window_saves()))
        elif args.command == "window":
            found = window_figures(args.wavefile, args.vdd, args.start, args.period)
            for (kind, role), value in found.items():
                print(f"{kind}_{role}_ps = {value * 1e12:.1f}")
        else:
            requirements = parse_requirements(args.requirement)
            margins, errors, checked, offset, setup, hold, power, delay = demux_figures(
                args.wavefile, args.vdd, args.start, args.stop, args.bits)
            slacks = slack(margins, requirements)
            for name, (flop_setup, flop_hold) in slacks.items():
                print(f"{name}_setup_ps = {flop_setup * 1e12:.1f}")
                print(f"{name}_hold_ps = {flop_hold * 1e12:.1f}")
            for name, (flop_setup, flop_hold) in margins.items():
                print(f"pin_{name}_setup_ps = {flop_setup * 1e12:.1f}")
                print(f"pin_{name}_hold_ps = {flop_hold * 1e12:.1f}")
            print(f"setup_ps = {min(s for s, _ in slacks.values()) * 1e12:.1f}")
            print(f"hold_ps = {min(h for _, h in slacks.values()) * 1e12:.1f}")
            print(f"pin_setup_ps = {min(s for s, _ in margins.values()) * 1e12:.1f}")
            print(f"pin_hold_ps = {min(h for _, h in margins.values()) * 1e12:.1f}")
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
