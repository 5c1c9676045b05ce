"""Tests of the eye breakdown."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import breakdown, pulse, stateye
from model.params import load

from test_model import EXAMPLE, RJ, UI, IdealChannel, example_copy, hand_pulses, trapezoid


def test_one_pole_made_faster_moves_its_pole():
    # A 2 GHz pole made 1.5 times faster is a 3 GHz pole: at 3 GHz it reads 1 / (1 + j)
    f = np.linspace(0, 40e9, 4001)
    pole = 1 / (1 + 1j * f / 2e9)
    gain, rise, fall = breakdown.faster_preamp(1.5)(f, 2.5, pole, 0.5 * pole)
    k = np.searchsorted(f, 3e9)
    assert gain == 2.5
    assert rise[k] == pytest.approx(1 / (1 + 1j), abs=1e-3)
    assert fall[k] == pytest.approx(0.5 / (1 + 1j), abs=1e-3)
    # slower, the other way
    _, rise, _ = breakdown.faster_preamp(0.5)(f, 2.5, pole, pole)
    assert rise[np.searchsorted(f, 1e9)] == pytest.approx(1 / (1 + 1j), abs=1e-3)


def test_ideal_and_mean_preamp():
    f = np.linspace(0, 1e9, 5)
    rise, fall = np.full(5, 1 + 1j), np.full(5, 3 - 1j)
    assert np.all(breakdown.ideal_preamp(f, 2.0, rise, fall)[1] == 2.0)
    _, mean, other = breakdown.mean_preamp(f, 2.0, rise, fall)
    assert np.all(mean == 2.0) and np.all(other == 2.0)


def test_opening_of_a_clean_bit_is_closed_by_jitter_alone():
    pulses = hand_pulses(trapezoid)
    width, threshold = breakdown.best_opening(pulses, RJ, levels=31)
    assert threshold == pytest.approx(0.5, abs=0.011)
    assert width == pytest.approx(UI - 2 * stateye.Q_TARGET * RJ, abs=1.5e-12)
    quiet, _ = breakdown.best_opening(pulses, breakdown.QUIET_RJ, levels=31)
    assert quiet == pytest.approx(UI, abs=1.5e-12)


def test_neighbours_made_quiet_or_weaker():
    aggressor = 0.1 * trapezoid((np.arange(16000) - 2000) * 1e-12)
    noisy = hand_pulses(trapezoid, aggressors=(aggressor, -aggressor))
    quiet = breakdown.quiet_neighbours(noisy)
    assert all(not np.any(wave) for wave in quiet.aggressors)
    half = breakdown.weaker_neighbours(noisy, 0.5)
    assert half.aggressors[1].min() == pytest.approx(-0.05)
    assert noisy.aggressors[0].max() == pytest.approx(0.1)
    widths = [breakdown.best_opening(p, breakdown.QUIET_RJ, levels=31)[0] for p in (noisy, half, quiet)]
    # steady neighbours of 0.1 and 0.05 move each crossing by that share of the 60 ps edge
    assert widths[2] - widths[0] == pytest.approx(2 * 0.1 * 60e-12, abs=2e-12)
    assert widths[2] - widths[1] == pytest.approx(2 * 0.05 * 60e-12, abs=2e-12)


def test_worst_opening_either_order():
    assert breakdown.worst({"even": {"opening": 3.0}, "odd": {"opening": 2.0}}, "opening") == 2.0
    assert breakdown.worst({"even": {"opening": 2.0}, "odd": {"opening": 3.0}}, "opening") == 2.0


@pytest.fixture(scope="module")
def example_breakdown():
    params = load(EXAMPLE)
    return breakdown.breakdown(params, "long", channel=IdealChannel(coupling=0.05), speeds=(1.5,), neighbours=(0.5,),
                               draws=0)


def test_losses_add_up_to_the_trained_width(example_breakdown):
    figures = example_breakdown
    losses = sum(figures[name] for name in ("loss_centring_ps", "loss_threshold_ps", "loss_rj_ps",
                                            "loss_crosstalk_ps", "loss_preamp_ps", "loss_channel_isi_ps"))
    assert UI * 1e12 - losses == pytest.approx(figures["trained_width_ps"], abs=1e-6)
    # A lossless channel and a 2 GHz pole leave almost no ISI at 2 Gb/s; the jitter costs about 2 Q sigma and
    # neighbours coupled at 5 % cost more than 5 ps, and half of them less
    assert abs(figures["loss_channel_isi_ps"]) < 5 and abs(figures["loss_preamp_ps"]) < 5
    assert 30 < figures["loss_rj_ps"] < 2 * stateye.Q_TARGET * RJ * 1e12 + 3
    assert figures["loss_crosstalk_ps"] > 5
    assert figures["opening_crosstalk_x0.5_ps"] > figures["opening_best_threshold_ps"] + 3
    assert figures["opening_preamp_x1.5_ps"] > figures["opening_best_threshold_ps"] - 1
    for edge in ("even", "odd"):
        assert figures[f"sampling_rule_{edge}_ps"] + figures[f"sampling_codes_{edge}_ps"] == pytest.approx(
            figures[f"sampling_error_{edge}_ps"], abs=1e-6)


def test_cli_fails_on_missing_or_garbled_input(tmp_path, capsys):
    assert breakdown.main([str(tmp_path / "missing.toml")]) == 2
    assert breakdown.main([str(EXAMPLE), "--speeds", "fast"]) == 2
    assert breakdown.main([str(EXAMPLE), "--speeds", "-1"]) == 2
    assert breakdown.main([str(EXAMPLE), "--draws", "-5"]) == 2
    path = example_copy(tmp_path, {"delay_ps = 55.4": "delay_ps = \"slow\""})
    assert breakdown.main([str(path)]) == 2
    assert "error" in capsys.readouterr().err
