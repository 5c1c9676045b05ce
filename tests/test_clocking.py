"""Tests of the clocking bench's measurement code."""

import re

import numpy as np
import pytest

from measure import clocking
from measure.prbs import prbs7

VDD = 1.8


def clock(period, first, stop, dt=1e-12, edge=20e-12):
    """A square wave from 0 with rising edges at first + k * period, sampled every dt."""
    t = np.arange(0, stop, dt)
    phase = np.mod(t - first, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    v = VDD * (rising - falling)
    v[t < first] = 0
    return t, v


def steps(t, changes, levels):
    """Levels that switch at the given times with 20 ps ramps."""
    v = np.full_like(t, levels[0] * VDD, dtype=float)
    for time, level in zip(changes, levels[1:]):
        v = np.where(t >= time, level * VDD, v)
    return v


# slicer input data

def pwl_of(text, name):
    corners = re.search(rf"^vdata_{name} \S+ cm pwl\((.*)\)$", text, re.M).group(1).split()
    times = [float(value[:-1]) * 1e-12 for value in corners[0::2]]
    return np.array(times), np.array([float(value) for value in corners[1::2]])


def test_data_carries_prbs7_even_bit_first_at_the_instants():
    # even instants at 1.3 ns + k ns, odd ones 0.45 ns later
    text = clocking.data_netlist(1.3e-9, 1.75e-9, 1e-9, 30e-9, 0.016)
    tp, vp = pwl_of(text, "p")
    tn, vn = pwl_of(text, "n")
    instants = np.sort(np.concatenate([1.3e-9 + np.arange(28) * 1e-9, 1.75e-9 + np.arange(28) * 1e-9]))
    difference = np.interp(instants, tp, vp) - np.interp(instants, tn, vn)
    assert np.allclose(np.abs(difference), 0.016)
    assert np.array_equal((difference > 0).astype(int), prbs7(56))


def test_data_changes_midway_between_instants():
    # even at 1.0 ns, odd at 1.4 ns: bits 0 and 1 of PRBS7 are ones, then bit 7 is the first zero
    text = clocking.data_netlist(1.0e-9, 1.4e-9, 1e-9, 10e-9, 0.02, edge=100e-12)
    t, v = pwl_of(text, "p")
    ends = t[1:][(np.diff(v) < 0) & (t[1:] > 1e-9)]
    # bit 7 is odd, taken at 4.4 ns, and bit 6 at 4.0 ns, so the ramp runs from 4.15 to 4.25 ns
    assert ends[0] == pytest.approx(4.25e-9, abs=1e-15)


@pytest.mark.parametrize("even, odd, amplitude", [(1.5e-9, 1.2e-9, 0.015), (1e-9, 2.1e-9, 0.015),
                                                  (1e-9, 1.5e-9, -0.015), (1e-9, 1.05e-9, 0.015)])
def test_data_rejects_swapped_instants_or_a_bad_amplitude(even, odd, amplitude):
    with pytest.raises(ValueError):
        clocking.data_netlist(even, odd, 1e-9, 10e-9, amplitude)


# flop margins

def test_margins_of_data_changing_300ps_after_each_edge():
    t, clk = clock(1e-9, 1e-9, 10e-9)
    changes = np.arange(1.3e-9, 10e-9, 1e-9)
    data = steps(t, changes, [k % 2 for k in range(len(changes) + 1)])
    setup, hold = clocking.flop_margins(t, data, clk, VDD, 2e-9)
    # clock crosses vdd/2 10 ps after each nominal edge
    assert setup == pytest.approx(700e-12 + 10e-12, abs=2e-12)
    assert hold == pytest.approx(300e-12 - 10e-12, abs=2e-12)


def test_margins_take_the_worst_edge():
    t, clk = clock(1e-9, 1e-9, 10e-9)
    changes = [2.3e-9, 3.3e-9, 4.9e-9, 5.3e-9, 6.1e-9, 7.3e-9, 8.3e-9]
    data = steps(t, changes, [0, 1, 0, 1, 0, 1, 0, 1])
    setup, hold = clocking.flop_margins(t, data, clk, VDD, 2e-9)
    assert setup == pytest.approx(100e-12 + 10e-12, abs=2e-12)
    assert hold == pytest.approx(100e-12 - 10e-12, abs=2e-12)


def test_margins_count_rising_clock_edges_only():
    t, clk = clock(1e-9, 1e-9, 10e-9)
    # changes 100 ps after each falling edge would be a 100 ps hold on the wrong edge
    changes = np.arange(1.6e-9, 10e-9, 1e-9)
    data = steps(t, changes, [k % 2 for k in range(len(changes) + 1)])
    setup, hold = clocking.flop_margins(t, data, clk, VDD, 2e-9)
    assert hold == pytest.approx(590e-12, abs=2e-12)
    assert setup == pytest.approx(410e-12, abs=2e-12)


def test_margins_fail_on_still_data_or_no_clock():
    t, clk = clock(1e-9, 1e-9, 10e-9)
    with pytest.raises(ValueError):
        clocking.flop_margins(t, np.zeros_like(t), clk, VDD, 2e-9)
    with pytest.raises(ValueError):
        clocking.flop_margins(t, clk, np.zeros_like(t), VDD, 2e-9)


# duty trim

def test_duty_step_and_range_of_a_linear_trim():
    skews = [6.5 * (code - 8) + 3.0 for code in range(16)]
    step, below, above, smallest, largest = clocking.duty_figures(skews)
    assert step == pytest.approx(6.5)
    assert below == pytest.approx(-8)
    assert above == pytest.approx(7)
    assert smallest == pytest.approx(6.5) and largest == pytest.approx(6.5)


@pytest.mark.parametrize("uneven_first", [True, False])
def test_duty_smallest_and_largest_step_in_either_order(uneven_first):
    increments = [4.0, 9.0] + [6.5] * 13 if uneven_first else [6.5] * 13 + [9.0, 4.0]
    skews = np.concatenate([[0.0], np.cumsum(increments)])
    _, _, _, smallest, largest = clocking.duty_figures(skews)
    assert smallest == pytest.approx(4.0) and largest == pytest.approx(9.0)


def test_duty_rejects_a_reversed_trim_or_a_short_table():
    with pytest.raises(ValueError):
        clocking.duty_figures([-6.5 * code for code in range(16)])
    with pytest.raises(ValueError):
        clocking.duty_figures([6.5 * code for code in range(15)])


# slicer clock to q

@pytest.mark.parametrize("delays", [(280e-12, 310e-12), (310e-12, 280e-12)])
def test_clock_to_q_is_the_longest_delay_after_an_edge(delays):
    t, clk = clock(1e-9, 1e-9, 6e-9)
    # q changes 280 or 310 ps after the edges that start at 2 and 3 ns and cross vdd/2 10 ps later
    q = steps(t, [2e-9 + delays[0], 3e-9 + delays[1]], [0, 1, 0])
    assert clocking.clock_to_q(t, clk, q, VDD, 1.5e-9) == pytest.approx(300e-12, abs=2e-12)


def test_clock_to_q_fails_on_a_still_output():
    t, clk = clock(1e-9, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        clocking.clock_to_q(t, clk, np.zeros_like(t), VDD, 1.5e-9)


# word compare

def words_of(stream, first_edge, period=4e-9, stop=None):
    """rxd lines and rxclk (toggling every period) that carry stream 8 bits an edge, rxd changing mid-period."""
    words = np.asarray(stream).reshape(-1, 8)
    stop = stop or first_edge + len(words) * period + period
    t = np.arange(0, stop, 1e-12)
    rxclk = np.zeros_like(t)
    level = 0
    for k in range(len(words) + 1):
        level ^= 1
        rxclk = np.where(t >= first_edge + k * period, level * VDD, rxclk)
    rxd = []
    for bit in range(8):
        line = np.zeros_like(t)
        for k, word in enumerate(words):
            line = np.where(t >= first_edge + k * period - period / 2, word[bit] * VDD, line)
        rxd.append(line)
    return t, rxd, rxclk


def test_compare_finds_the_stream_at_its_offset():
    stream = prbs7(127 + 40)[5:45]
    t, rxd, rxclk = words_of(stream, 10e-9)
    assert clocking.compare_stream(t, rxd, rxclk, VDD, 9e-9, 40) == (0, 40, 5)


def test_compare_counts_a_flipped_bit():
    stream = prbs7(127 + 40)[5:45].copy()
    stream[17] ^= 1
    t, rxd, rxclk = words_of(stream, 10e-9)
    assert clocking.compare_stream(t, rxd, rxclk, VDD, 9e-9, 40)[0] == 1


def test_compare_fails_with_too_few_words():
    stream = prbs7(127 + 40)[5:45]
    t, rxd, rxclk = words_of(stream, 10e-9)
    with pytest.raises(ValueError):
        clocking.compare_stream(t, rxd, rxclk, VDD, 9e-9, 64)


def test_demux_command_fails_on_a_missing_file(tmp_path, capsys):
    status = clocking.main(["demux", str(tmp_path / "waves.txt"), "--vdd", "1.8", "--start", "1e-9",
                            "--stop", "2e-9", "--bits", "40"])
    assert status == 1
    assert "error" in capsys.readouterr().err


def test_duty_command_prints_the_step(capsys):
    assert clocking.main(["duty"] + [str(6.0 * code) for code in range(16)]) == 0
    assert "duty_step_ps = 6.000" in capsys.readouterr().out


# flop's own setup and hold from a swept data edge

def sampled_flop(offsets, aperture, period=2e-9, first=3e-9, clock_to_q=100e-12, pushout=None):
    """Clock, data and q of a model flop that takes the data level aperture before each rising edge.

    Data toggles once a period at offsets[k] from edge k. pushout=(lead, extra) slows q by extra where
    the data changed less than lead before the edge."""
    stop = first + len(offsets) * period + period
    t, clk = clock(period, first - 10e-12, stop)
    edges = first + np.arange(len(offsets)) * period
    changes = edges + np.asarray(offsets)
    levels = [k % 2 for k in range(len(changes) + 1)]
    data = steps(t, changes, levels)
    q_times, q_levels = [], [0]
    for edge, change in zip(edges, changes):
        level = np.interp(edge - aperture, t, data) > VDD / 2
        delay = clock_to_q
        if pushout and 0 < edge - change < pushout[0]:
            delay += pushout[1]
        if level != q_levels[-1]:
            q_times.append(edge + delay - 10e-12)
            q_levels.append(int(level))
    q = steps(t, q_times, q_levels)
    return t, clk, data, q


def sweep(role, aperture, low, high, count=60, pushout=None):
    offsets = np.linspace(low, high, count)
    t, clk, data, q = sampled_flop(offsets, aperture, pushout=pushout)
    return clocking.flop_points(t, clk, data, q, VDD, role, 2e-9, 2e-9)


def test_setup_and_hold_of_a_flop_that_samples_30ps_early():
    # a flop that samples 30 ps ahead of its edge needs 30 ps of setup and holds for -30 ps
    setup = clocking.requirement(sweep("setup", 30e-12, -300e-12, 60e-12, 121), "setup")
    hold = clocking.requirement(sweep("hold", 30e-12, -160e-12, 200e-12, 121), "hold")
    assert setup == pytest.approx(30e-12, abs=3.5e-12)
    assert hold == pytest.approx(-30e-12, abs=3.5e-12)


def test_setup_and_hold_of_a_flop_that_samples_after_its_edge():
    setup = clocking.requirement(sweep("setup", -20e-12, -300e-12, 60e-12, 121), "setup")
    hold = clocking.requirement(sweep("hold", -20e-12, -160e-12, 200e-12, 121), "hold")
    assert setup == pytest.approx(-20e-12, abs=3.5e-12)
    assert hold == pytest.approx(20e-12, abs=3.5e-12)


def test_setup_counts_a_pushed_out_clock_to_q_as_a_failure():
    # q is 20 % late where the data came less than 70 ps ahead
    points = sweep("setup", 30e-12, -300e-12, 60e-12, 121, pushout=(70e-12, 20e-12))
    assert clocking.requirement(points, "setup") == pytest.approx(70e-12, abs=3.5e-12)


def test_requirement_fails_on_a_sweep_that_never_fails_or_never_passes():
    with pytest.raises(ValueError):
        clocking.requirement(sweep("setup", 30e-12, -300e-12, -100e-12), "setup")
    with pytest.raises(ValueError):
        clocking.requirement(sweep("hold", 30e-12, -300e-12, -100e-12), "hold")
    with pytest.raises(ValueError):
        clocking.requirement(sweep("setup", 30e-12, -300e-12, 60e-12), "sideways")


def test_flop_points_fail_on_still_data():
    t, clk, data, q = sampled_flop(np.full(6, -300e-12), 30e-12)
    with pytest.raises(ValueError):
        clocking.flop_points(t, clk, np.zeros_like(t), q, VDD, "setup", 2e-9, 2e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_slack_takes_each_flop_less_its_own_kinds_figures(order):
    requirements = {}
    for kind in clocking.WINDOW_KINDS:
        requirements[(kind, "setup")] = 40e-12
        requirements[(kind, "hold")] = -10e-12
    requirements[("byte", "setup")] = 70e-12
    margins = {"first0": (300e-12, 500e-12), "even": (200e-12, 150e-12)}
    if order:
        margins = dict(reversed(list(margins.items())))
    result = clocking.slack(margins, requirements)
    assert result["first0"] == pytest.approx((230e-12, 510e-12))
    assert result["even"] == pytest.approx((160e-12, 160e-12))


def test_slack_fails_on_an_unknown_flop_or_kind():
    requirements = {(kind, role): 0.0 for kind in clocking.WINDOW_KINDS for role in ("setup", "hold")}
    with pytest.raises(ValueError):
        clocking.slack({"stray": (1e-10, 1e-10)}, requirements)
    del requirements[("late", "hold")]
    with pytest.raises(ValueError):
        clocking.slack({"even": (1e-10, 1e-10)}, requirements)


def test_requirements_are_read_in_ps_and_every_kind_is_needed():
    items = [f"{kind}=40.5,-12" for kind in clocking.WINDOW_KINDS]
    found = clocking.parse_requirements(items)
    assert found[("late", "setup")] == pytest.approx(40.5e-12)
    assert found[("late", "hold")] == pytest.approx(-12e-12)
    with pytest.raises(ValueError):
        clocking.parse_requirements(items[1:])
    with pytest.raises(ValueError):
        clocking.parse_requirements(items[:-1] + ["reset=40"])


def test_every_demux_flop_has_a_clock_kind():
    assert {name for name, _, _ in clocking.DEMUX_FLOPS} == set(clocking.FLOP_KINDS)


def test_window_deck_sweeps_each_role_once_across_its_range():
    text = clocking.window_netlist(1.8, 2e-9, 3e-9, 8)
    flops = clocking.window_flops()
    setup = [name for name, kind, role, _ in flops if kind == "byte" and role == "setup"]
    assert len(setup) == 8 and all(f"x{name} d_{name} clock_byte_0 " in text for name in setup)
    assert text.count(" clock_byte_0 load_clock_byte_0_") == 48
    # the first byte setup flop changes at the sweep's start on its first edge: 3 ns + 90 - 25 - 300 ps
    corners = re.search(rf"^vdata_{setup[0]} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    assert float(corners[2][:-1]) == pytest.approx(2765.0 - 30.0, abs=0.01)
    assert float(corners[3]) == 0 and float(corners[5]) == pytest.approx(1.8)
    with pytest.raises(ValueError):
        clocking.window_netlist(1.8, 2e-9, 3e-9, 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_requirement_takes_the_widest_failure_in_either_order(reverse):
    # two flops of one kind, sampling 20 and 45 ps ahead of their edges: the kind needs 45 ps of setup
    points = sweep("setup", 20e-12, -300e-12, 60e-12, 121) + sweep("setup", 45e-12, -300e-12, 60e-12, 121)
    if reverse:
        points = points[::-1]
    assert clocking.requirement(points, "setup") == pytest.approx(45e-12, abs=3.5e-12)
