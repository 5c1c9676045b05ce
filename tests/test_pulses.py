import numpy as np
import pytest

from measure import pulses

VDD = 1.8


def clock(t, first, count, period=1e-9):
    wave = np.zeros_like(t)
    for n in range(count):
        start = first + n * period
        wave[(t >= start) & (t < start + period / 2)] = VDD
    return wave


def write(path, t, vectors):
    names = ["time"] + list(vectors)
    np.savetxt(path, np.array([t, *vectors.values()]).T, fmt="%.9e", header=" ".join(names), comments="")


def test_counts_and_differences_of_unequal_clocks(tmp_path, capsys):
    t = np.arange(0, 30e-9, 5e-12)
    # even clock lost one pulse, odd clock gained two
    write(tmp_path / "w.txt", t, {"even": clock(t, 2e-9, 19), "odd": clock(t, 2.5e-9, 22)})
    assert pulses.main([str(tmp_path / "w.txt"), "even=20", "odd=20", "--vdd", "1.8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures == {"even_pulses": "19", "odd_pulses": "22", "pulses_wrong": "3"}

    counted, wrong = pulses.pulse_counts(t, {"a": clock(t, 1e-9, 5)}, VDD, {"a": 5})
    assert counted == {"a": 5} and wrong == 0

    # edges before the start are not counted: pulses at 1, 2, 3, 4 and 5 ns, from 2.5 ns on
    counted, wrong = pulses.pulse_counts(t, {"a": clock(t, 1e-9, 5)}, VDD, {"a": 3}, start=2.5e-9)
    assert counted == {"a": 3} and wrong == 0


def test_a_missing_vector_or_bad_expectation_fails(tmp_path):
    t = np.arange(0, 10e-9, 5e-12)
    write(tmp_path / "w.txt", t, {"even": clock(t, 1e-9, 5)})
    assert pulses.main([str(tmp_path / "w.txt"), "odd=5", "--vdd", "1.8"]) != 0
    assert pulses.main([str(tmp_path / "w.txt"), "even=five", "--vdd", "1.8"]) != 0
    assert pulses.main([str(tmp_path / "missing.txt"), "even=5", "--vdd", "1.8"]) != 0


def burst_pad(t, first, pulses, period=1e-9, swing=0.15):
    """Differential pad: the earlier postamble low at 0.5 ns, zero, then pulses from first, then zero."""
    pad = np.zeros_like(t)
    pad[(t >= 0.5e-9) & (t < 1e-9)] = -swing
    for n in range(pulses):
        start = first + n * period
        pad[(t >= start) & (t < start + period / 2)] = swing
        pad[(t >= start + period / 2) & (t < start + period)] = -swing
    return pad


def burst_args(path, *expected):
    return [str(path), *expected, "--vdd", "1.8", "--burst", "pad"]


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_burst_counts_lost_first_pulses_at_each_node(tmp_path, capsys):
    t = np.arange(0, 20e-9, 5e-12)
    pad = burst_pad(t, 2e-9, 10)
    # a node 1.3 ns late that lost the first two pulses, one 0.4 ns late with all ten, and a divider
    # stage toggling once a pulse that lost three
    late = clock(t, 2e-9 + 1.3e-9 + 2e-9, 8)
    early = clock(t, 2e-9 + 0.4e-9, 10)
    half = np.zeros_like(t)
    for n in range(3, 10):
        half[t >= 2e-9 + 0.9e-9 + n * 1e-9] = VDD * ((n - 3) % 2 == 0)
    # the earlier postamble toggles the late node once, well before the burst, which is not counted
    late[(t >= 1.0e-9) & (t < 1.5e-9)] = VDD
    write(tmp_path / "w.txt", t, {"pad": pad, "late": late, "early": early, "half": half})
    assert pulses.main(burst_args(tmp_path / "w.txt", "late=20", "early=20", "half=10")) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["pad_edges"] == "20"
    assert (figures["late_edges"], figures["late_edges_lost"]) == ("16", "4")
    assert (figures["early_edges"], figures["early_edges_lost"]) == ("20", "0")
    assert (figures["half_edges"], figures["half_edges_lost"]) == ("7", "3")
    assert float(figures["late_first_edge_ps"]) == pytest.approx(2000, abs=10)
    assert float(figures["early_first_edge_ps"]) == pytest.approx(0, abs=10)
    assert figures["edges_lost"] == "7"

    # the same nodes named in the other order give the same counts
    assert pulses.main(burst_args(tmp_path / "w.txt", "half=10", "early=20", "late=20")) == 0
    again = figures_of(capsys.readouterr().out)
    assert {key: again[key] for key in figures} == figures


def test_burst_counts_an_extra_edge_negative_and_a_dead_node_lost():
    t = np.arange(0, 20e-9, 5e-12)
    pad = burst_pad(t, 2e-9, 10)
    times = pulses.pad_edges(t, pad, 0.02)
    assert len(times) == 20 and times[0] == pytest.approx(2e-9, abs=6e-12)
    # ten pulses 0.5 ns late and a short extra pulse in the low phase of the fourth
    extra = clock(t, 2e-9 + 0.5e-9, 10)
    extra[(t >= 6.1e-9) & (t < 6.3e-9)] = VDD
    dead = np.zeros_like(t)
    counts = pulses.burst_counts(t, {"extra": extra, "dead": dead}, VDD / 2, times,
                                 {"extra": 20, "dead": 20}, 1e-9)
    assert counts["extra"][:2] == (22, -2)
    assert counts["dead"][:2] == (0, 20)
    # the extra pulse splits a low phase into 100, 200 and 200 ps; a dead node has no pulse at all
    assert counts["extra"][3] == pytest.approx(100e-12, abs=6e-12)
    assert counts["dead"][3] == 0.0


def narrow_first(t, first, count, width, high=True, period=1e-9):
    """A clock whose first pulse (high, or low for a complement rail) is width wide, the rest half a period."""
    wave = clock(t, first, count, period)
    if high:
        wave[(t >= first + width) & (t < first + period / 2)] = 0.0
    else:
        wave = VDD - wave
        wave[(t >= first + width) & (t < first + period / 2)] = VDD
    return wave


def test_burst_narrowest_pulse_of_each_node_in_both_orders(tmp_path, capsys):
    t = np.arange(0, 20e-9, 2e-12)
    pad = burst_pad(t, 2e-9, 10)
    # a true rail whose first high pulse is 250 ps, a complement rail whose first low pulse is 120 ps,
    # and a settled rail at 500 ps
    true = narrow_first(t, 2.6e-9, 10, 250e-12)
    complement = narrow_first(t, 2.6e-9, 10, 120e-12, high=False)
    settled = clock(t, 2.6e-9, 10)
    write(tmp_path / "w.txt", t, {"pad": pad, "true": true, "complement": complement, "settled": settled})
    assert pulses.main(burst_args(tmp_path / "w.txt", "true=20", "complement=20", "settled=20")) == 0
    figures = figures_of(capsys.readouterr().out)
    assert float(figures["true_narrowest_ps"]) == pytest.approx(250, abs=3)
    assert float(figures["complement_narrowest_ps"]) == pytest.approx(120, abs=3)
    assert float(figures["settled_narrowest_ps"]) == pytest.approx(500, abs=3)
    assert pulses.main(burst_args(tmp_path / "w.txt", "settled=20", "complement=20", "true=20")) == 0
    again = figures_of(capsys.readouterr().out)
    assert {key: again[key] for key in figures} == figures

    # a node with one edge in the burst has no pulse to measure
    one = np.zeros_like(t)
    one[t >= 12.6e-9] = VDD
    counts = pulses.burst_counts(t, {"one": one}, VDD / 2, pulses.pad_edges(t, pad, 0.02), {"one": 20}, 1e-9)
    assert counts["one"][0] == 1 and counts["one"][3] == 0.0


def test_burst_pad_needs_edges_and_a_threshold(tmp_path):
    t = np.arange(0, 10e-9, 5e-12)
    write(tmp_path / "w.txt", t, {"pad": np.zeros_like(t), "even": clock(t, 1e-9, 5)})
    assert pulses.main(burst_args(tmp_path / "w.txt", "even=10")) != 0
    write(tmp_path / "v.txt", t, {"pad": burst_pad(t, 2e-9, 5), "even": clock(t, 2.3e-9, 5)})
    assert pulses.main(burst_args(tmp_path / "v.txt", "odd=10")) != 0
    with pytest.raises(ValueError):
        pulses.pad_edges(t, burst_pad(t, 2e-9, 5), 0)


def test_odd_against_even_in_both_signs_and_past_whole_periods():
    t = np.arange(0, 20e-9, 1e-12)
    pad = burst_pad(t, 2e-9, 14)
    # even 2.3 ns after each pad rise, odd 2.3 ns after each pad fall less 12 ps: 12 ps early
    even = clock(t, 2e-9 + 2.3e-9, 14)
    odd = clock(t, 2.5e-9 + 2.3e-9 - 12e-12, 14)
    skew = pulses.odd_against_even(t, pad, even, odd, VDD, 1e-9, 6e-9)
    assert skew == pytest.approx(-12e-12, abs=1.5e-12)
    # the swapped clocks read the other way, about 24 ps apart from the first reading
    late = pulses.odd_against_even(t, pad, odd, even, VDD, 1e-9, 6e-9)
    assert late == pytest.approx(12e-12, abs=1.5e-12)


def test_odd_against_even_needs_pad_and_clock_edges():
    t = np.arange(0, 10e-9, 1e-12)
    pad = burst_pad(t, 2e-9, 5)
    with pytest.raises(ValueError):
        pulses.odd_against_even(t, pad, clock(t, 2.3e-9, 5), np.zeros_like(t), VDD, 1e-9, 3e-9)
    with pytest.raises(ValueError):
        pulses.odd_against_even(t, pad, clock(t, 2.3e-9, 5), clock(t, 2.8e-9, 5), VDD, 1e-9, 9e-9)
