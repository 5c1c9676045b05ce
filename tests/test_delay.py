"""Tests of the delay bench's measurement code."""

import numpy as np
import pytest

from measure import delay

VDD = 1.8
PERIOD = 1e-9


# code mapping, from the code table: even k takes tap k on the even tree, odd k tap k on the odd tree

def test_code_thirteen_is_position_one_weight_three():
    assert delay.position_of(13) == (1, 3)
    assert delay.trees_of(1) == (2, 1)


def test_code_twenty_is_position_two_weight_four():
    assert delay.position_of(20) == (2, 4)
    assert delay.trees_of(2) == (2, 3)


def test_top_code_selects_taps_thirty_one_and_thirty_two():
    assert delay.position_of(255) == (31, 1)
    assert delay.trees_of(31) == (32, 31)
    # even leaf 16 is Gray 11000, odd leaf 15 is Gray 1000
    assert delay.select_bits(32, 5) == [0, 0, 0, 1, 1]
    assert delay.select_bits(31, 4) == [0, 0, 0, 1]


def test_negative_code_fails():
    with pytest.raises(delay.DelayError):
        delay.position_of(-1)


# edge times

def ramp_wave(t, edges, low, high, rise=30e-12):
    """Level low, stepping to high and back at the given (time, level) pairs with linear ramps."""
    v = np.full_like(t, low)
    level = low
    for time, target in edges:
        v = np.where(t >= time, level + (target - level) * np.clip((t - time) / rise, 0, 1), v)
        level = target
    return v


def burst_legs(t, start, periods, swing=0.3):
    """Pad legs of a burst from zero difference: DQS_t rises first, DQS_c rests low before and after."""
    true, comp = [(start, swing)], []
    for n in range(periods):
        middle = start + (n + 0.5) * PERIOD
        true.append((middle, 0.0))
        comp.append((middle, swing))
        if n + 1 < periods:
            true.append((start + (n + 1) * PERIOD, swing))
            comp.append((start + (n + 1) * PERIOD, 0.0))
    comp.append((start + periods * PERIOD, 0.0))
    return ramp_wave(t, true, 0.0, swing), ramp_wave(t, comp, 0.0, swing)


def node_wave(t, start, periods, rise_delay, fall_delay, inverted=False):
    """A CMOS node that follows DQS_t with its own rise and fall delays."""
    edges = []
    for n in range(periods):
        edges.append((start + n * PERIOD + rise_delay, 1.0))
        edges.append((start + (n + 0.5) * PERIOD + fall_delay, 0.0))
    v = ramp_wave(t, edges, 0.0, 1.0)
    return VDD * (1 - v if inverted else v)


def test_pad_edges_of_a_burst_from_zero_difference():
    t = np.arange(0, 5e-9, 1e-12)
    true, comp = burst_legs(t, 1e-9, 2)
    edges = delay.pad_edges(t, true - comp, 2)
    # a 30 ps ramp of both legs crosses zero at its middle
    assert edges["rise"] == pytest.approx([2.015e-9], abs=0.2e-12)
    assert edges["fall"] == pytest.approx([2.515e-9], abs=0.2e-12)


def test_pad_edges_fail_on_a_burst_of_other_length():
    t = np.arange(0, 6e-9, 1e-12)
    true, comp = burst_legs(t, 1e-9, 3)
    with pytest.raises(delay.DelayError):
        delay.pad_edges(t, true - comp, 2)


def test_node_edges_keep_rise_and_fall_apart_for_either_polarity():
    t = np.arange(0, 5e-9, 1e-12)
    for inverted in (False, True):
        v = node_wave(t, 1e-9, 2, 300e-12, 340e-12, inverted)
        edges, made = delay.node_edges(t, v, 2, VDD)
        assert made == 4
        assert edges["rise"] == pytest.approx([2.315e-9], abs=0.2e-12)
        assert edges["fall"] == pytest.approx([2.855e-9], abs=0.2e-12)


def test_still_or_glitching_node_gives_no_edges():
    t = np.arange(0, 5e-9, 1e-12)
    assert delay.node_edges(t, np.zeros_like(t), 2, VDD) == (None, 0)
    v = node_wave(t, 1e-9, 2, 300e-12, 340e-12)
    v[(t > 4.0e-9) & (t < 4.1e-9)] = VDD
    assert delay.node_edges(t, v, 2, VDD) == (None, 6)


def test_delay_at_a_probe_without_edges_fails():
    burst = record("a", {"strobe": (0, 0, "input")}, {})
    burst["transitions"] = {"deskew_out": (3, 4)}
    with pytest.raises(delay.DelayError, match="made"):
        delay.settled(burst, "deskew_out", "rise")


# composition

def linear_curve(early, late, k):
    """Interpolator output at odd weights 0..8 for taps at early and late delays of position k."""
    even, odd = (early, late) if k % 2 == 0 else (late, early)
    return [even + w / 8 * (odd - even) for w in range(9)]


def test_fractions_count_up_at_even_and_down_at_odd_positions():
    assert delay.fractions([0, 1, 2, 3, 4, 5, 6, 7, 8], 0) == pytest.approx(np.arange(9) / 8)
    # at odd k the even input carries the late tap k + 1
    curve = [10, 9, 8, 7, 6, 5, 4, 3, 2]
    assert delay.fractions(curve, 1) == pytest.approx(np.arange(9) / 8)


def test_curve_without_span_fails():
    with pytest.raises(delay.DelayError):
        delay.fractions([5.0] * 9, 0)


def test_compose_hand_computed_codes():
    taps = 50.0 * np.arange(5)
    paths = {"even": lambda tap: 10.0, "odd": lambda tap: 14.0}
    # ends: 10, 64, 110, 164, 210
    curves = {0: linear_curve(10, 64, 0), 3: linear_curve(164, 210, 3)}
    delays, spans = delay.compose(taps, paths, curves)
    assert len(delays) == 32
    assert spans == pytest.approx([54, 46, 54, 46])
    assert delays[0] == pytest.approx(10)
    assert delays[9] == pytest.approx(64 + 46 / 8)
    assert delays[8 * 2 + 3] == pytest.approx(110 + 3 * 54 / 8)
    assert delays[31] == pytest.approx(164 + 7 * 46 / 8)


def test_compose_interpolates_a_bowed_curve_between_positions():
    taps = 50.0 * np.arange(3)
    paths = {"even": lambda tap: 0.0, "odd": lambda tap: 0.0}
    bowed = [0, 10, 18, 25, 30, 35, 40, 45, 50]
    curves = {0: bowed, 1: linear_curve(50, 100, 1)}
    delays, _ = delay.compose(taps, paths, curves)
    assert delays[2] == pytest.approx(18)
    # position 1 is measured linear, so its fraction at step 4 is one half
    assert delays[12] == pytest.approx(75)


def test_path_model_recovers_bit_delays():
    # base 20 ps, bit 0 adds 1 ps, bit 1 adds -2 ps, bit 2 adds 3 ps
    def value(tap):
        bits = delay.select_bits(tap, 3)
        return 20 + bits[0] - 2 * bits[1] + 3 * bits[2]
    taps = [0, 2, 6, 8]
    model = delay.path_model([(tap, value(tap)) for tap in taps], 3)
    assert model(4) == pytest.approx(value(4))
    # too few leaves to fix every bit: the mean
    model = delay.path_model([(0, 20.0), (2, 22.0)], 3)
    assert model(8) == pytest.approx(21.0)


# checks

def test_steps_pick_the_worst_edge_in_either_order():
    rise = np.array([0, 10, 22, 30])
    fall = np.array([0, 9, 17, 16])
    assert delay.steps({"rise": rise, "fall": fall}) == (12.0, -1.0)
    assert delay.steps({"rise": fall, "fall": rise}) == (12.0, -1.0)


def test_range_is_the_smaller_edge_in_either_order():
    long, short = np.array([0.0, 300, 600]), np.array([0.0, 290, 580])
    assert delay.delay_range({"rise": long, "fall": short}) == 580
    assert delay.delay_range({"rise": short, "fall": long}) == 580


def record(name, settings, outs, taps=None, strobe_out=None, periods=2, pulses=None):
    edges = {"strobe_out": {edge: np.array([strobe_out or 0.0]) for edge in delay.EDGES}}
    for probe, value in outs.items():
        edges[probe] = {edge: np.array([value[edge]]) for edge in delay.EDGES}
    return {"name": name, "settings": settings, "after": {}, "periods": periods,
            "edges": edges, "pulses": pulses or {}}


def test_agreement_keeps_the_sign_of_the_worst_code():
    tables = {edge: np.arange(256) * 5.0 for edge in delay.EDGES}
    reference = record("ref", {"strobe": (0, 0, "input")}, {"strobe_out": {"rise": 100, "fall": 120}})
    first = record("c7", {"strobe": (0, 7, "check")}, {"strobe_out": {"rise": 133.5, "fall": 155}})
    second = record("c9", {"strobe": (1, 7, "check")}, {"strobe_out": {"rise": 145, "fall": 167.5}})
    reference["edges"]["strobe_out"] = {"rise": np.array([100.0]), "fall": np.array([120.0])}
    # code 7: composed 35, measured 33.5 (rise) -> +1.5; code 9: composed 45, measured 47.5 (fall) -> -2.5
    assert delay.agreement([reference, first, second], "strobe", tables) == (pytest.approx(-2.5), 2)
    assert delay.agreement([reference, second, first], "strobe", tables) == (pytest.approx(-2.5), 2)


def test_agreement_without_whole_codes_fails():
    tables = {edge: np.zeros(256) for edge in delay.EDGES}
    reference = record("ref", {"strobe": (0, 0, "input")}, {})
    with pytest.raises(delay.DelayError):
        delay.agreement([reference], "strobe", tables)


def test_step_in_flight_excess():
    def stepped(values):
        data = record("step", {}, {})
        data["edges"]["strobe_out"] = {"rise": np.array(values), "fall": np.array(values)}
        return data
    before = {"rise": 100.0, "fall": 100.0}
    after = {"rise": 106.0, "fall": 106.0}
    assert delay.step_in_flight(stepped([100.0, 103.0, 106.0, 106.0]), "strobe", before, after) == 0
    # the new code settles 38 ps beyond its idle delay
    assert delay.step_in_flight(stepped([100.0, 130.0, 144.0, 144.0]), "strobe", before, after) \
        == pytest.approx(38)
    assert delay.step_in_flight(stepped([100.0, 96.5, 106.0, 106.0]), "strobe", after, before) \
        == pytest.approx(3.5)


def test_settled_code_from_a_burst_or_the_table():
    tables = {edge: np.arange(256) * 5.0 for edge in delay.EDGES}
    reference = record("ref", {"strobe": (0, 0, "input")}, {"strobe_out": {"rise": 100, "fall": 120}})
    seven = record("c7", {"strobe": (0, 7, "check")}, {"strobe_out": {"rise": 133.5, "fall": 155}})
    assert delay.settled_code([reference, seven], "strobe", (0, 7), tables, "rise") == 133.5
    # code 8 is position 1 at odd weight 8: 100 + 8 * 5
    assert delay.settled_code([reference, seven], "strobe", (1, 8), tables, "rise") == 140
    with pytest.raises(delay.DelayError):
        delay.settled_code([seven], "strobe", (1, 8), tables, "rise")


def test_pulses_lost_counts_missing_and_added_pulses():
    bursts = [record("a", {}, {}, pulses={"even": 2, "odd": 2}),
              record("b", {}, {}, pulses={"even": 1, "odd": 2}),
              record("c", {}, {}, pulses={"even": 0, "odd": 1}),
              record("d", {}, {}, pulses={"even": 2, "odd": 3})]
    assert delay.pulses_lost(bursts, ["even", "odd"]) == (5, 3)
    with pytest.raises(delay.DelayError):
        delay.pulses_lost(bursts, ["divider"])


# deck files

def write_deck(folder, manifest, waves):
    (folder / "manifest.txt").write_text(manifest)
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(folder / "waves.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.6e")


def test_time_deck_gives_delays_from_the_pad(tmp_path):
    t = np.arange(0, 9e-9, 1e-12)
    true, comp = burst_legs(t, 1e-9, 2)
    later_true, later_comp = burst_legs(t, 5e-9, 2)
    waves = {"time": t, "dqs_t": true + later_true, "dqs_c": comp + later_comp,
             "x.tap_t0": node_wave(t, 1e-9, 2, 200e-12, 230e-12)
             + node_wave(t, 5e-9, 2, 200e-12, 230e-12),
             "x.tap_c0": node_wave(t, 1e-9, 2, 220e-12, 210e-12, True)
             + node_wave(t, 5e-9, 2, 220e-12, 210e-12, True) - VDD,
             "even": node_wave(t, 1e-9, 2, 500e-12, 500e-12) + node_wave(t, 5e-9, 1, 500e-12, 500e-12)}
    manifest = ("probe pad_t dqs_t\nprobe pad_c dqs_c\nprobe strobe_tap_0 x.tap_t0 x.tap_c0\n"
                "count even even 2\n"
                "burst name=a start=0.9e-9 stop=4.9e-9 periods=2 strobe=0,0,input\n"
                "burst name=b start=4.9e-9 stop=9e-9 periods=2 strobe=0,1,input\n")
    write_deck(tmp_path, manifest, waves)
    first, second = delay.time_deck(str(tmp_path), VDD)
    # the rails cross at 200 and 220 ps (rise) and 230 and 210 ps (fall) after DQS_t's edge
    assert first["edges"]["strobe_tap_0"]["rise"] == pytest.approx([210], abs=0.3)
    assert first["edges"]["strobe_tap_0"]["fall"] == pytest.approx([220], abs=0.3)
    assert first["pulses"]["even"] == 2
    assert second["pulses"]["even"] == 1
    assert second["settings"]["strobe"] == (0, 1, "input")


def test_manifest_garbled_or_missing_fails(tmp_path):
    (tmp_path / "manifest.txt").write_text("probe pad_t dqs_t\nprobe pad_c dqs_c\nburst name=a start=1e-9\n")
    with pytest.raises(delay.DelayError):
        delay.parse_manifest(str(tmp_path / "manifest.txt"))
    (tmp_path / "manifest.txt").write_text("probe pad_t dqs_t\nburst name=a start=0 stop=1e-9 periods=2\n")
    with pytest.raises(delay.DelayError):
        delay.parse_manifest(str(tmp_path / "manifest.txt"))
    (tmp_path / "manifest.txt").write_text("probe pad_t dqs_t\nprobe pad_c dqs_c\n"
                                           "burst name=a start=0 stop=1e-9 periods=2 strobe=0,9\n")
    with pytest.raises(delay.DelayError):
        delay.parse_manifest(str(tmp_path / "manifest.txt"))
    with pytest.raises(delay.DelayError):
        delay.parse_manifest(str(tmp_path / "absent.txt"))


def test_time_deck_without_waves_fails(tmp_path):
    (tmp_path / "manifest.txt").write_text("probe pad_t dqs_t\nprobe pad_c dqs_c\n"
                                           "burst name=a start=0 stop=1e-9 periods=2 strobe=0,0,input\n")
    with pytest.raises(delay.DelayError):
        delay.time_deck(str(tmp_path), VDD)


def test_line_tables_from_made_up_bursts():
    # deskew taps 40 ps apart from its input, even path 10 ps, odd path 14 ps, linear interpolator
    def ends(k):
        return 40.0 * k + (10 if k % 2 == 0 else 14)

    records = []
    for k in (0, 4, 7):
        even, odd = delay.trees_of(k)
        for w in range(9):
            out = ends(even) + w / 8 * (ends(odd) - ends(even))
            taps = range(9) if k == 7 else (even, odd)
            outs = {f"deskew_tap_{tap}": {"rise": 40.0 * tap, "fall": 40.0 * tap + 1} for tap in taps}
            outs["deskew_out"] = {"rise": out, "fall": out + 1}
            records.append(record(f"p{k}w{w}", {"deskew": (k, w, "input")}, outs))
    tables, spans = delay.line_tables(records, "deskew", {"even": 3, "odd": 2})
    assert spans["rise"] == pytest.approx([44, 36, 44, 36, 44, 36, 44, 36])
    # code 63: 294 + 7 * 36 / 8 = 325.5 against code 32 at 170
    assert tables["rise"][63] == pytest.approx(155.5)
    assert tables["fall"][63] == pytest.approx(155.5)
    assert tables["rise"][32] == 0
    # code 0 against code 32
    assert tables["fall"][0] == pytest.approx(-160)


def test_command_line_fails_on_a_missing_deck(tmp_path, capsys):
    assert delay.main(["bench", str(tmp_path / "absent"), "--vdd", "1.8"]) == 1
    assert "error" in capsys.readouterr().err
