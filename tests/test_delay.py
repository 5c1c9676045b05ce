"""Tests of the delay bench's measurement code."""

import numpy as np
import pytest

from measure import delay

VDD = 1.8
NS = 1e-9


# code mapping: code c = 8k + f, the weight counts down at odd positions

def test_code_thirteen_is_position_one_weight_three():
    assert delay.position_of(13) == (1, 3)
    assert delay.code_of(1, 3) == 13


def test_weight_zero_at_an_odd_position_is_the_next_position():
    assert delay.code_of(1, 0) == 16
    assert delay.position_of(16) == (2, 0)
    assert delay.position_of(255) == (31, 1)


def test_negative_code_fails():
    with pytest.raises(delay.DelayError):
        delay.position_of(-1)


# waveforms

def node(t, edges, inverted=False, ramp=20e-12):
    """CMOS node starting low (high if inverted), switching at every time in edges with linear ramps."""
    v = np.zeros_like(t)
    level = 0.0
    for time in edges:
        target = 1.0 - level
        v = np.where(t >= time, level + (target - level) * np.clip((t - time) / ramp, 0, 1), v)
        level = target
    return VDD * (1 - v if inverted else v)


def pad_legs(t, start, periods, swing=0.3):
    """DQS legs of a burst from zero difference: DQS_t leads, DQS_c takes the low half periods."""
    true = []
    comp = []
    for n in range(periods):
        true += [start + n * NS, start + (n + 0.5) * NS]
        comp += [start + (n + 0.5) * NS, start + (n + 1) * NS]
    return node(t, true) * swing / VDD, node(t, comp) * swing / VDD


def test_pad_edges_of_a_burst_from_zero_difference():
    t = np.arange(0, 6 * NS, 1e-12)
    true, comp = pad_legs(t, 1 * NS, 3)
    edges = delay.reference_edges(t, true - comp, 3, "pad", VDD)
    # the first rise leaves zero difference and is no crossing
    assert np.isnan(edges["rise"][0])
    assert edges["rise"][1:] == pytest.approx([2.01e-9, 3.01e-9], abs=0.2e-12)
    assert edges["fall"] == pytest.approx([1.51e-9, 2.51e-9, 3.51e-9], abs=0.2e-12)


def test_pad_burst_of_another_length_fails():
    t = np.arange(0, 6 * NS, 1e-12)
    true, comp = pad_legs(t, 1 * NS, 3)
    with pytest.raises(delay.DelayError):
        delay.reference_edges(t, true - comp, 2, "pad", VDD)


def test_node_edges_keep_rise_and_fall_apart_for_either_polarity():
    t = np.arange(0, 4 * NS, 1e-12)
    for inverted in (False, True):
        v = node(t, [1.3 * NS, 1.84 * NS, 2.3 * NS, 2.84 * NS], inverted)
        edges = delay.node_edges(t, v, 2, VDD)
        assert edges["rise"] == pytest.approx([1.31e-9, 2.31e-9], abs=0.2e-12)
        assert edges["fall"] == pytest.approx([1.85e-9, 2.85e-9], abs=0.2e-12)


def test_a_lost_first_pulse_leaves_the_third_timed():
    t = np.arange(0, 5 * NS, 1e-12)
    edges = delay.node_edges(t, node(t, [2.3 * NS, 2.84 * NS, 3.3 * NS, 3.84 * NS]), 3, VDD)
    assert np.all(np.isnan(edges["rise"][:2])) and np.all(np.isnan(edges["fall"][:2]))
    assert edges["rise"][2] == pytest.approx(3.31e-9, abs=0.2e-12)
    assert edges["fall"][2] == pytest.approx(3.85e-9, abs=0.2e-12)


def test_a_swallowed_first_low_phase_leaves_the_third_timed():
    t = np.arange(0, 5 * NS, 1e-12)
    # the low phase between the first two pulses is gone: high from 1.3 ns to 2.84 ns
    edges = delay.node_edges(t, node(t, [1.3 * NS, 2.84 * NS, 3.3 * NS, 3.84 * NS]), 3, VDD)
    assert np.isnan(edges["rise"][1])
    assert edges["rise"][2] == pytest.approx(3.31e-9, abs=0.2e-12)


def test_two_lost_pulses_give_no_edges():
    t = np.arange(0, 5 * NS, 1e-12)
    assert delay.node_edges(t, node(t, [3.3 * NS, 3.84 * NS]), 3, VDD) is None


def test_a_pulse_lost_later_shows_as_a_period_jump():
    assert delay.aligned({"rise": np.array([np.nan, 2300.0, 2310.0]), "fall": np.array([2340.0, 2350.0, 2360.0])})
    assert not delay.aligned({"rise": np.array([np.nan, 2300.0, 1310.0]), "fall": np.array([2340.0, 2350.0, 2360.0])})
    assert not delay.aligned({"rise": np.array([np.nan, 2300.0, 2310.0]), "fall": np.array([2340.0, 2350.0, 1360.0])})


# code changes and clean edges

def test_a_change_in_the_low_phase_is_taken_at_once_and_in_the_high_phase_at_the_next_fall():
    line_input = {"rise": np.array([1.0, 2.0, 3.0]) * NS, "fall": np.array([1.5, 2.5, 3.5]) * NS}
    assert delay.effective_change(1.75 * NS, 0.0, line_input) == pytest.approx(1.75 * NS + delay.LATCH_S)
    assert delay.effective_change(2.2 * NS, 0.0, line_input) == pytest.approx(2.5 * NS + delay.LATCH_S)
    # the idle change at the burst's own window start
    assert delay.effective_change(0.5 * NS, 0.5 * NS, line_input) == pytest.approx(0.5 * NS + delay.LATCH_S)


def roots_at(shift, periods):
    pulses = np.arange(periods) * NS
    return {"rise": pulses + shift, "fall": pulses + shift + 0.5 * NS}


def test_the_first_edge_after_the_code_is_taken_is_timed():
    periods = 6
    burst = {"name": "b", "window": 0.0, "periods": periods, "settled": 1}
    reference = roots_at(0.0, periods)
    line_input = roots_at(1.0 * NS, periods)
    roots = [roots_at(2.0 * NS, periods), roots_at(2.05 * NS, periods)]
    out = {"rise": reference["rise"] + 2.3 * NS, "fall": reference["fall"] + 2.34 * NS}
    out["rise"][3] += 10e-12
    entry = {"code": 1, "change": 2.75 * NS, "next": 6.75 * NS}
    delays, margin = delay.time_code(entry, burst, out, roots, reference, line_input)
    # taken at 3.0 ns: the rise of pulse 2 reaches the roots at 4.0 ns and the fall of pulse 1 at 3.5 ns
    assert delays["fall"] == pytest.approx(2340)
    assert delays["rise"] == pytest.approx(2300)
    assert margin == pytest.approx(500, abs=0.01)


def test_an_edge_still_at_the_roots_at_the_next_change_fails():
    periods = 6
    burst = {"name": "b", "window": 0.0, "periods": periods, "settled": 1}
    reference = roots_at(0.0, periods)
    roots = [roots_at(2.0 * NS, periods)]
    out = {"rise": reference["rise"] + 2.3 * NS, "fall": reference["fall"] + 2.34 * NS}
    entry = {"code": 1, "change": 2.75 * NS, "next": 3.9 * NS}
    with pytest.raises(delay.DelayError, match="still"):
        delay.time_code(entry, burst, out, roots, reference, roots_at(1.0 * NS, periods))


# composed tables

def test_compose_linear_taps_and_weights():
    taps = 50.0 * np.arange(33)
    linear = {p: [50.0 * p + 50.0 * w / 8 * (1 if p % 2 == 0 else -1) + (0 if p % 2 == 0 else 50.0)
                  for w in range(9)] for p in (0, 15, 30)}
    table = delay.compose(taps, linear, 256)
    assert table == pytest.approx(50.0 / 8 * np.arange(256))


def test_compose_takes_the_curve_shape_at_its_own_position():
    taps = 64.0 * np.arange(4)
    bowed = [0, 10, 18, 25, 32, 38, 45, 52, 64]
    table = delay.compose(taps, {0: bowed, 2: [128 + v for v in bowed]}, 24)
    assert table[3] == pytest.approx(25)
    # odd position 1: even input on tap 2, weight 8 - f on the odd input (tap 1)
    assert table[8 + 3] == pytest.approx(128 - bowed[5])
    assert table[16 + 6] == pytest.approx(128 + 45)


def test_compose_without_the_last_tap_uses_the_curve_span():
    taps = 40.0 * np.arange(2)
    curves = {1: [80 - 5.0 * w for w in range(9)]}
    table = delay.compose(taps, curves, 16)
    # tap 2 is missing: position 1 spans 40 ps from tap 1 to the even input
    assert table[8] == pytest.approx(40)
    assert table[15] == pytest.approx(75)


def test_weight_curve_without_span_fails():
    with pytest.raises(delay.DelayError):
        delay.weight_fractions([5.0] * 9)


def test_table_error_has_the_sign_of_the_composed_table():
    taps = 50.0 * np.arange(33)
    direct = {edge: 50.0 / 8 * np.arange(256) for edge in delay.EDGES}
    assert delay.table_error(direct, {edge: taps[:32] for edge in delay.EDGES}, (0, 15, 30)) == pytest.approx(0)
    direct["fall"] = direct["fall"].copy()
    direct["fall"][100] += 3.0
    assert delay.table_error(direct, {edge: taps[:32] for edge in delay.EDGES}, (0, 15, 30)) == pytest.approx(-3.0)


def test_steps_pick_the_worst_edge_in_either_order():
    rise = np.array([0, 10, 22, 30])
    fall = np.array([0, 9, 17, 16])
    assert delay.steps({"rise": rise, "fall": fall}) == (12.0, -1.0)
    assert delay.steps({"rise": fall, "fall": rise}) == (12.0, -1.0)


def test_range_is_the_smaller_edge_in_either_order():
    long, short = np.array([0.0, 300, 600]), np.array([0.0, 290, 580])
    assert delay.delay_range({"rise": long, "fall": short}) == 580
    assert delay.delay_range({"rise": short, "fall": long}) == 580


def burst_record(folder, name, untimed, rise, fall):
    return {"name": name, "folder": folder, "untimed": untimed, "periods": 4, "settled": 1, "codes":
            {("strobe", 0): {"rise": rise, "fall": fall}}, "edges": {}, "pulses": {"divider": 4}}


def test_first_burst_difference_in_either_order():
    for copy, first in ((301.5, 300.0), (300.0, 301.5)):
        records = [burst_record("d", "copy", True, copy, 280.0), burst_record("d", "b", False, first, 280.0)]
        assert delay.first_burst_difference(records) == pytest.approx(copy - first)


def test_a_deck_without_its_copy_fails():
    with pytest.raises(delay.DelayError):
        delay.first_burst_difference([burst_record("d", "b", False, 300.0, 280.0)])


# whole decks

def write_deck(folder, manifest_extra="", drop=None):
    """One burst of six periods: pad, line input 1 ns later, roots 2 ns later, and an output whose delay
    is 2.3 ns (rise) and 2.34 ns (fall) at code 0 and 10 ps more at code 1."""
    t = np.arange(0, 12 * NS, 1e-12)
    start, periods = 1 * NS, 6
    true, comp = pad_legs(t, start, periods)
    pulses = start + np.arange(periods) * NS

    def edges(shift_rise, shift_fall):
        return sorted(np.concatenate([pulses + shift_rise, pulses + 0.5 * NS + shift_fall]))

    # code 1 is set at 4.6 ns, in the input's low phase, and taken by 4.85 ns
    out_rise = [2.3 * NS + (10e-12 if p + 2 * NS > 4.85 * NS else 0) for p in pulses]
    out_fall = [2.34 * NS + (10e-12 if p + 2.5 * NS > 4.85 * NS else 0) for p in pulses]
    out = sorted([p + d for p, d in zip(pulses, out_rise)] + [p + 0.5 * NS + d for p, d in zip(pulses, out_fall)])
    columns = {"dqs_t": true, "dqs_c": comp, "strobe_t": node(t, edges(NS, NS)),
               "strobe_c": node(t, edges(NS, NS), True), "root_a": node(t, edges(2 * NS, 2 * NS)),
               "root_b": node(t, edges(2.05 * NS, 2.05 * NS), True),
               "shared_t": node(t, out), "shared_c": node(t, out, True)}
    if drop:
        del columns[drop]
    names = ["time"] + list(columns)
    table = np.column_stack([t] + list(columns.values()))
    np.savetxt(folder / "waves.txt", table, header=" ".join(names), comments="", fmt="%.6e")
    (folder / "manifest.txt").write_text(
        "reference pad dqs_t dqs_c\ninput strobe_in strobe_t strobe_c\nprobe strobe_out shared_t shared_c\n"
        "roots strobe_out root_a root_b\n"
        "burst name=b window=0 end=1.2e-08 periods=6 settled=1 deskew=32 untimed=0\n"
        "code burst=b line=strobe code=0 change=0 next=4.6e-09\n"
        "code burst=b line=strobe code=1 change=4.6e-09 next=1.2e-08\n" + manifest_extra)


def test_deck_times_each_code_on_its_own_edges(tmp_path):
    write_deck(tmp_path)
    record, = delay.time_deck(str(tmp_path), VDD)
    assert record["codes"][("strobe", 0)]["rise"] == pytest.approx(2300, abs=0.1)
    assert record["codes"][("strobe", 0)]["fall"] == pytest.approx(2340, abs=0.1)
    assert record["codes"][("strobe", 1)]["rise"] == pytest.approx(2310, abs=0.1)
    assert record["codes"][("strobe", 1)]["fall"] == pytest.approx(2350, abs=0.1)


def test_deck_without_waves_fails(tmp_path):
    write_deck(tmp_path)
    (tmp_path / "waves.txt").unlink()
    with pytest.raises(delay.DelayError):
        delay.time_deck(str(tmp_path), VDD)


def test_deck_missing_a_root_fails(tmp_path):
    write_deck(tmp_path, drop="root_b")
    with pytest.raises(delay.DelayError, match="root_b"):
        delay.time_deck(str(tmp_path), VDD)


def test_garbled_manifest_fails(tmp_path):
    write_deck(tmp_path, manifest_extra="code burst=b line=strobe code=x change=1 next=2\n")
    with pytest.raises(delay.DelayError, match="not a number"):
        delay.time_deck(str(tmp_path), VDD)
    write_deck(tmp_path, manifest_extra="probe\n")
    with pytest.raises(delay.DelayError, match="cannot read"):
        delay.time_deck(str(tmp_path), VDD)


def test_bench_with_a_missing_folder_exits_non_zero(tmp_path):
    assert delay.main(["bench", str(tmp_path / "none"), "--vdd", "1.8"]) == 1


def test_plot_reads_codes_and_steps_only_between_adjacent_codes(tmp_path):
    from measure import plot_delay
    path = tmp_path / "codes.txt"
    path.write_text("# code rise fall\n0 1000 1010\n1 1007 1018\n2 1015 1025\n8 1060 1070\n9 1066 1077\n")
    codes, delays = plot_delay.read_codes(path)
    assert list(codes) == [0, 1, 2, 8, 9]
    assert delays["fall"][1] == 1018
    step_codes, step = plot_delay.adjacent_steps(codes, delays["rise"])
    assert list(step_codes) == [0, 1, 8]
    assert step == pytest.approx([7, 8, 6])


def test_plot_fails_on_a_missing_or_garbled_table(tmp_path):
    from measure import plot_delay
    with pytest.raises(plot_delay.PlotError):
        plot_delay.read_codes(tmp_path / "none.txt")
    path = tmp_path / "codes.txt"
    path.write_text("0 1000\n")
    with pytest.raises(plot_delay.PlotError):
        plot_delay.read_codes(path)
    path.write_text("1 1000 1010\n0 990 1000\n")
    with pytest.raises(plot_delay.PlotError, match="order"):
        plot_delay.read_codes(path)
    assert plot_delay.main([str(tmp_path), "--corners", "tt", "--label", "x", "--out", str(tmp_path / "a.png")]) == 1


# code steps with edges in flight

def step_record(delays, divider=6):
    return {"untimed": False, "periods": 6, "settled": 1, "steps": [{"line": "strobe", "from": 7, "to": 8, "change": 0.0}],
            "pulses": {"divider": divider, "strobe_out": 6},
            "edges": {"strobe_out": {edge: np.array(delays) for edge in delay.EDGES}}}


def test_code_step_excess_beyond_both_settled_codes_in_either_order():
    for first, second in ((1000.0, 1008.0), (1008.0, 1000.0)):
        direct = {edge: np.full(256, np.nan) for edge in delay.EDGES}
        for edge in delay.EDGES:
            direct[edge][7], direct[edge][8] = first, second
        record = step_record([np.nan, first, first, 1011.0, second, second])
        divider, strobe, excess, move = delay.code_steps([record], direct)
        assert (divider, strobe) == (0, 0)
        assert excess == pytest.approx(3.0)
        assert move == pytest.approx(max(abs(1011.0 - first), abs(second - 1011.0)))


def test_code_step_counts_a_swallowed_divider_pulse():
    direct = {edge: np.arange(256, dtype=float) * 8 for edge in delay.EDGES}
    record = step_record([np.nan, 56.0, 56.0, 60.0, 64.0, 64.0], divider=5)
    divider, _, excess, _ = delay.code_steps([record], direct)
    assert divider == 1
    assert excess == pytest.approx(0.0)


def test_no_pulse_ahead_of_the_settled_one_is_timed(tmp_path):
    write_deck(tmp_path)
    manifest = tmp_path / "manifest.txt"
    manifest.write_text(manifest.read_text().replace("settled=1", "settled=3"))
    # the fourth pulse reaches the roots after code 1 is set, so code 0 has no edge of its own
    with pytest.raises(delay.DelayError, match="still"):
        delay.time_deck(str(tmp_path), VDD)
    manifest.write_text(manifest.read_text().replace(" settled=3", ""))
    with pytest.raises(delay.DelayError, match="settled"):
        delay.time_deck(str(tmp_path), VDD)
