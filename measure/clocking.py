"""Figures of the clocking bench: duty trim step, demux flop margins and the PRBS7 burst through the demux."""

import argparse
import sys

import numpy as np

from measure.bits import compare, crossings, sample_words, word_window
from measure.prbs import PERIOD, prbs7
from measure.waveform import read_wrdata

# Seeds of two PRBS7 generators whose outputs are the even and the odd bits of PRBS7 from the all-ones seed,
# so the slicer stand-ins together send one PRBS7 stream, even bit first
EVEN_SEED = 0x78
ODD_SEED = 0x71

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


def standin_netlist(vdd, delay, edge=40e-12):
    """XSPICE slicer stand-ins: qe and qo each step a PRBS7 generator on their own slicer clock's rising edge.

    delay is the stand-in's clock to q, from the clock crossing vdd/2 to qe or qo crossing vdd/2.
    """
    if not 0 < vdd < 5:
        raise ValueError(f"vdd {vdd} V is out of range")
    if not edge / 2 < delay < 1e-9:
        raise ValueError(f"stand-in delay {delay} s must lie between half an edge and 1 ns")
    flop_delay = delay - edge / 2
    lines = ["* slicer stand-ins, PRBS7 generators on the slicer clocks",
             f".model standin_adc adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
             "rise_delay=1e-13 fall_delay=1e-13)",
             f".model standin_dac dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
             f"t_rise={edge:.4g} t_fall={edge:.4g})",
             ".model standin_xor d_xor(rise_delay=1e-13 fall_delay=1e-13)"]
    for side, clock, output, seed in (("even", "even", "qe", EVEN_SEED), ("odd", "odd", "qo", ODD_SEED)):
        lines.append(f"a{side}_clock [{clock}] [{side}_clock_d] standin_adc")
        for stage in range(7):
            level = (seed >> stage) & 1
            lines.append(f".model standin_{side}{stage} d_dff(clk_delay=1e-13 set_delay=1e-13 "
                         f"reset_delay=1e-13 ic={level} rise_delay={flop_delay:.4g} fall_delay={flop_delay:.4g})")
            data = f"{side}_feedback" if stage == 0 else f"{side}_s{stage - 1}"
            lines.append(f"a{side}_s{stage} {data} {side}_clock_d null null {side}_s{stage} {side}_n{stage} "
                         f"standin_{side}{stage}")
        lines.append(f"a{side}_xor [{side}_s6 {side}_s5] {side}_feedback standin_xor")
        lines.append(f"a{side}_out [{side}_s6] [{output}] standin_dac")
    return "\n".join(lines) + "\n"


def sent_bits(count):
    """Bits that the stand-ins send together, in time order."""
    return prbs7(count)


def flop_margins(t, data, clock, vdd, start):
    """Smallest setup and hold (s) of one flop over its rising clock edges after start.

    Setup is the time from the last data change to the edge, hold from the edge to the next data change,
    over the edges that have a data change on that side.
    """
    edges = crossings(t, clock, vdd / 2)
    rising = np.interp(edges - 1e-15, t, clock) < vdd / 2
    edges = edges[rising & (edges >= start)]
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
    return margins, errors, checked, offset, setup, hold, power


def compare_stream(t, rxd, rxclk, vdd, start, bits):
    """Bit errors of the words sampled on rxclk edges after start against PRBS7 at its best offset in one period.

    Returns (bit_errors, bits_checked, offset)."""
    times, words = sample_words(t, rxd, rxclk, vdd)
    stream = words[times >= start].reshape(-1)
    return compare(stream, sent_bits(bits + PERIOD), 0, PERIOD - 1, bits)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    standins = commands.add_parser("standins", help="write the slicer stand-ins")
    standins.add_argument("--vdd", type=float, required=True)
    standins.add_argument("--delay", type=float, required=True, help="clock to q, s")
    standins.add_argument("--out", required=True)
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
        if args.command == "standins":
            with open(args.out, "w") as handle:
                handle.write(standin_netlist(args.vdd, args.delay))
        elif args.command == "duty":
            step, below, above, smallest, largest = duty_figures(args.skews)
            print(f"duty_step_ps = {step:.3f}")
            print(f"duty_range_below = {below:.2f}")
            print(f"duty_range_above = {above:.2f}")
            print(f"duty_step_min_ps = {smallest:.3f}")
            print(f"duty_step_max_ps = {largest:.3f}")
        else:
            margins, errors, checked, offset, setup, hold, power = demux_figures(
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
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
