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
