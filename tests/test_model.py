"""Tests of the statistical eye model."""

import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq
from scipy.stats import binom

from measure.prbs import prbs7
from model import __main__ as cli
from model import pattern, pulse, stateye, training
from model.params import BITS, ParamsError, load

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "params_tt_example.toml"
UI = 500e-12
RJ = math.hypot(2e-12, 2e-12)


# Stand-ins

class IdealChannel:
    """Matched lossless 40 ohm lines with a small high-pass crosstalk onto the victim."""

    def __init__(self, delay=300e-12, coupling=0.02):
        self.delay = delay
        self.coupling = coupling

    def network(self, freqs, conductors, victim=None):
        freqs = np.asarray(freqs, dtype=float)
        through = np.exp(-2j * np.pi * freqs * self.delay)
        s = np.zeros((len(freqs), 2 * conductors, 2 * conductors), dtype=complex)
        for k in range(conductors):
            s[:, conductors + k, k] = s[:, k, conductors + k] = through
        if victim is not None:
            fext = self.coupling * through * (1j * freqs / 1e9) / (1 + 1j * freqs / 1e9)
            for aggressor in (victim - 1, victim + 1):
                s[:, conductors + victim, aggressor] = s[:, aggressor, conductors + victim] = fext
                s[:, conductors + aggressor, victim] = s[:, victim, conductors + aggressor] = fext
        return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=40)

    def dq_network(self, name, freqs):
        return self.network(freqs, 3, victim=1)

    def dqs_network(self, name, freqs):
        return self.network(freqs, 2)


def hand_pulses(through, flight=0.0, preamp_delay=0.0, aggressors=None, dt=1e-12, origin=2000):
    """Pulses on a 1 ps grid from a function of time after the pad bit boundary."""
    t = (np.arange(16000) - origin) * dt
    wave = through(t)
    zero = np.zeros_like(wave)
    return pulse.Pulses(channel="test", ui=UI, dt=dt, origin=origin, through=wave,
                        aggressors=aggressors or (zero, zero), gain=1.0, preamp_delay=preamp_delay,
                        flight=flight, strobe=np.sin(np.pi * t / UI))


def trapezoid(t, edge=60e-12, high=1.0):
    """Single bit from 0 to UI with linear edges centred on the bit boundaries."""
    rise = np.clip((t + edge / 2) / edge, 0, 1)
    fall = np.clip((t - UI + edge / 2) / edge, 0, 1)
    return high * (rise - fall)


def example_copy(tmp_path, replace=None):
    for name in ("preamp_long.txt", "preamp_short.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    text = EXAMPLE.read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "params.toml"
    path.write_text(text)
    return path


# Parameter file

def test_example_loads():
    params = load(EXAMPLE)
    assert params.corner == "tt"
    assert params.strobe_ps(8 * 3 + 2, "even") == pytest.approx(370 + 9.5)
    assert params.deskew_ps(32) == 0
    assert params.rj_ps == pytest.approx(2 * math.sqrt(2))


@pytest.mark.parametrize("old, new", [
    ("delay_ps = 95.0", ""),
    ("trim_step_mv = 7.5", "trim_step = 7.5"),
    ("[jitter]", "[jitters]"),
    ("termination_ohm = 60.2", 'termination_ohm = "sixty"'),
    ("fine_ps = [\n    0.00, 4.75", "fine_ps = [\n    4.75"),
    ('long_file = "preamp_long.txt"', 'long_file = "missing.txt"'),
    ("corner = \"tt\"", "corner = tt"),
])
def test_bad_parameter_file_fails(tmp_path, old, new):
    with pytest.raises(ParamsError):
        load(example_copy(tmp_path, {old: new}))


def test_garbled_preamp_file_fails(tmp_path):
    path = example_copy(tmp_path)
    (tmp_path / "preamp_short.txt").write_text("1e6 2.5\n")
    with pytest.raises(ParamsError):
        load(path)


def test_cli_fails_on_missing_file_or_key(tmp_path, capsys):
    assert cli.main([str(tmp_path / "none.toml"), "--out", str(tmp_path / "run")]) != 0
    path = example_copy(tmp_path, {"rj_dqs_ps = 2.0": ""})
    assert cli.main([str(path), "--out", str(tmp_path / "run")]) != 0
    assert "rj_dqs_ps" in capsys.readouterr().err


# Receiver and network

def test_terminated_thru():
    freqs = np.array([0.0, 1e9])
    for z0 in (40, 50):
        s = np.zeros((2, 2, 2))
        s[:, 0, 1] = s[:, 1, 0] = 1
        thru = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=z0)
        for load_ohm, expected in ((40, 0.5), (60, 0.6)):
            v = pulse.terminated_voltages(thru, [1.0], np.full(2, 1 / load_ohm))
            assert v[:, 1] == pytest.approx([expected, expected])


def test_preamp_delay_of_one_pole():
    tau = 1 / (2 * math.pi * 2e9)
    edge = pulse.EDGE

    def ramp_response(t):
        if t <= edge:
            return (t - tau * (1 - math.exp(-t / tau))) / edge
        return 1 - tau / edge * (math.exp(edge / tau) - 1) * math.exp(-t / tau)

    expected = brentq(lambda t: ramp_response(t) - 0.5, 0, 1e-9) - edge / 2
    table = load(EXAMPLE).preamp["long"]
    assert pulse.preamp_delay(table) == pytest.approx(expected, abs=0.5e-12)
    assert pulse.dc_gain(table) == pytest.approx(2.5, rel=1e-4)


def test_strobe_shift_sign():
    pulses = hand_pulses(trapezoid)
    rise, fall = pulses.strobe_shift(0.05)
    assert rise == pytest.approx(UI / math.pi * math.asin(0.05), abs=0.2e-12)
    assert fall == pytest.approx(-rise, abs=0.2e-12)


# Statistical eye

def test_eye_without_isi_is_closed_only_by_jitter():
    pulses = hand_pulses(trapezoid)
    eye = stateye.statistical_eye(pulses, np.array([0.5]), RJ)
    width, _ = stateye.widest_opening(eye.phases, eye.ber[:, 0])
    assert width == pytest.approx(UI - 2 * stateye.Q_TARGET * RJ, abs=1e-12)


def test_error_rate_uses_the_whole_distribution():
    # A hundred cursors of 10 mV can reach 1 V together, but the chance of more than 80 ones is binomial
    others = np.full((100, 1), 0.01)
    rate = stateye.error_rate_without_jitter(np.array([1.0]), others, np.array([0.8]), 0.001)[0, 0]
    assert rate == pytest.approx(0.5 * binom.sf(80, 100, 0.5), rel=1e-6)
    assert 0 < rate < 1e-9


def test_crosstalk_narrows_the_eye():
    aggressor = 0.1 * trapezoid((np.arange(16000) - 2000) * 1e-12)
    quiet = hand_pulses(trapezoid)
    noisy = hand_pulses(trapezoid, aggressors=(aggressor, aggressor))
    widths = []
    for pulses, threshold in ((quiet, 0.5), (noisy, 0.6)):
        eye = stateye.statistical_eye(pulses, np.array([threshold]), RJ)
        widths.append(stateye.widest_opening(eye.phases, eye.ber[:, 0])[0])
    # Steady neighbours move the crossing by 0.1 of a 60 ps edge either way
    assert 6e-12 < widths[0] - widths[1] < 15e-12


def test_trained_width_takes_the_worst_margin():
    assert stateye.trained_width({"even": (100, 50), "odd": (70, 80)}) == 100
    assert stateye.trained_width({"even": (70, 80), "odd": (50, 100)}) == 100
    phases = np.arange(0, 500) * 1e-12
    ber = np.where((phases > 100e-12) & (phases < 400e-12), 0.0, 0.5)
    left, right = stateye.margins(phases, ber, 300e-12)
    assert left == pytest.approx(200e-12, abs=1.5e-12)
    assert right == pytest.approx(100e-12, abs=1.5e-12)
    assert stateye.margins(phases, ber, 50e-12) == (0.0, 0.0)


# Offset calibration

@pytest.mark.parametrize("offset, code, residual", [(40.0, 11, 2.5), (-40.0, 22, 5.0), (0.0, 16, 0.0)])
def test_calibration_hand_worked(offset, code, residual):
    result = training.calibrate(offset, 7.5, 1.0)
    assert (result.code, result.flag) == (code, "")
    assert result.residual_mv == pytest.approx(residual)
    assert result.p_code < 1e-6 and result.p_flag < 1e-6


def test_calibration_keeps_the_code_before_when_nearer():
    # 37 ones expected at code 16 and 6 at code 17, so the sweep steps back to 16
    result = training.calibrate(-1.0, 7.5, 5.0)
    assert result.code == 16
    assert result.flag == ""


@pytest.mark.parametrize("offset, code, flag", [(130.0, 0, "low"), (-125.0, 31, "high")])
def test_calibration_saturates_with_a_flag(offset, code, flag):
    result = training.calibrate(offset, 7.5, 1.0)
    assert (result.code, result.flag) == (code, flag)


def test_calibration_near_a_trip_point_is_marginal():
    outcomes = training.calibration_outcomes(120.0, 7.5, 1.0)
    assert sum(outcomes.values()) == pytest.approx(1.0)
    result = training.calibrate(120.0, 7.5, 1.0)
    assert result.p_flag > training.MARGINAL


# Timing rules on synthetic pass maps

def pass_map(windows, phase=1):
    """Pass and phase maps (bit, code) from {bit: [(first, last), ...]} or [(first, last, phase), ...]."""
    passes = np.zeros((BITS, training.STROBE_CODES), dtype=bool)
    phases = np.zeros((BITS, training.STROBE_CODES), dtype=int)
    for bit, runs in windows.items():
        for run in runs:
            first, last = run[:2]
            passes[bit, first:last + 1] = True
            phases[bit, first:last + 1] = run[2] if len(run) > 2 else phase
    return passes, phases


def rule(windows, second=None):
    first = pass_map(windows)
    return training.timing_rule(first, pass_map(second) if second else first)


def test_runs_bridge_two_codes_only():
    good = np.zeros(20, dtype=bool)
    good[[2, 3, 6, 7, 11]] = True
    assert training.runs(good) == [(2, 7), (11, 11)]


def test_byte_run_needs_five_bits():
    five = rule({b: [(100, 140)] for b in range(5)})
    assert not five.error and five.strobe == 120
    four = rule({b: [(100, 140)] for b in range(4)})
    assert four.error and four.strobe == 0 and four.deskew == [32] * BITS


def test_byte_run_bridges_gaps():
    windows = {b: [(100, 109), (112, 140)] for b in range(5)}
    assert rule(windows).strobe == 120
    windows = {b: [(100, 109), (113, 140)] for b in range(5)}
    assert rule(windows).strobe == (113 + 140) // 2


def test_byte_run_ignores_short_runs_and_a_lucky_code():
    windows = {b: [(30, 30), (50, 60), (100, 140)] for b in range(5)}
    assert rule(windows).strobe == 120


def test_byte_run_avoids_code_zero():
    windows = {b: [(0, 40), (100, 140)] for b in range(5)}
    assert rule(windows).strobe == 120


def test_byte_run_needs_the_same_checker_phase():
    mixed = {b: [(100, 140, 1 if b < 3 else 2)] for b in range(6)}
    assert rule(mixed).error
    same = {b: [(100, 140, 1 if b < 5 else 2)] for b in range(6)}
    assert rule(same).strobe == 120


def test_byte_run_skips_a_run_that_a_bit_window_ends_on():
    windows = {b: [(10, 40), (100, 140)] for b in range(5)}
    windows[5] = [(0, 45), (100, 140)]
    assert rule(windows).strobe == 120


def test_deskew_both_signs_clipped_and_flagged():
    windows = {b: [(100, 140)] for b in range(5)}
    windows[5] = [(130, 170)]
    windows[6] = [(170, 250)]
    windows[7] = [(40, 70)]
    timing = rule(windows)
    assert timing.strobe == 120
    assert timing.deskew[:6] == [32] * 5 + [32 + 150 - 120]
    assert timing.deskew[6:] == [63, 0]
    assert timing.clipped == [False] * 6 + [True, True]


def test_dead_bit_and_strobe_end_flags():
    windows = {b: [(100, 140)] for b in range(7)}
    second = dict(windows)
    second[5] = [(110, 255)]
    second[6] = [(0, 130)]
    timing = rule(windows, second)
    assert timing.dead == [False] * 7 + [True]
    assert timing.deskew[7] == 32
    assert timing.edge == [False] * 5 + [True, True, False]


# Whole training on a stand-in channel

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("run")
    byte = "[byte]\nskew_ps = [0, 0, 0, 500, 0, 0, 40, 0]\ndead = [false, false, false, false, false, true, false, false]"
    path = example_copy(out, {"[jitter]": byte + "\n\n[jitter]"})
    params = load(path)
    figures, result = cli.run_channel(params, "short", out, channel=IdealChannel(), draws=50)
    cli.write_codes(out / "codes.toml", params, {"short": result})
    return params, figures, result, out


def test_training_on_ideal_channel(ideal_run):
    params, figures, result, out = ideal_run
    timing = result.timing
    assert not timing.error
    assert result.phase_flag == [False] * 3 + [True] + [False] * 4
    assert timing.dead == [False] * 5 + [True] + [False] * 2
    assert 32 + 40 / 4.75 - 2 <= timing.deskew[6] <= 32 + 40 / 4.75 + 2
    assert abs(params.vref_taps_v[result.vref] - 0.25) < 0.01
    assert 0.6 < figures["eye_width_short_ui"] < 1 - 2 * stateye.Q_TARGET * RJ / UI


def test_codes_file(ideal_run):
    _, _, result, out = ideal_run
    codes = tomllib.loads((out / "codes.toml").read_text())["short"]
    assert codes["strobe"] == result.timing.strobe
    assert len(codes["deskew"]) == BITS
    assert codes["flags"]["phase"][3] is True
    assert codes["trim_even"] == 16 and codes["flags"]["trim_even"] == ""
    assert "marginal" in codes["probability"]
    for name in ("eye_short_model.png", "bathtub_short_model.png", "eyescan_short.csv", "eyescan_short.png"):
        assert (out / name).stat().st_size > 0


def test_eye_scan_is_open_at_the_trained_point(ideal_run):
    params, _, result, out = ideal_run
    rates = np.load(out / "eyescan_short.npy")
    assert rates.shape == (64, 128)
    assert rates[result.timing.deskew[0], result.vref] < 1e-6
    assert rates[0, 0] > 1e-2 and rates[0, 127] > 1e-2
    assert rates[63, 63] < 1e-6


# Pattern waveform

def test_pattern_waveform_timing_and_eye():
    from measure.eye import eye_width
    bits = prbs7(254)
    for flight in (0.0, 100e-12):
        pulses = hand_pulses(lambda t: trapezoid(t, high=0.5), flight=flight, preamp_delay=20e-12)
        t, v = pattern.waveform(pulses, bits, 1e-9, 100e-9, 0.25)
        assert v[int(0.5e-9 / 1e-12)] == pytest.approx(-0.25)
        rising = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
        first_one = int(np.argmax(bits == 1))
        assert t[rising] == pytest.approx(1e-9 + first_one * UI + flight + 20e-12, abs=1.5e-12)
        assert eye_width(t, v, UI, 0.0, 10e-9, 100e-9) == pytest.approx(UI, abs=1e-12)


def test_pattern_rejects_garbled_bits(tmp_path):
    path = tmp_path / "x.bits"
    path.write_text("0\n1\n2\n")
    with pytest.raises(ValueError):
        pattern.read_bits(path)
    path.write_text("")
    with pytest.raises(ValueError):
        pattern.read_bits(path)


def test_cursor_range_reaches_the_main_cursor_several_uis_after_the_boundary():
    from model.pulse import Pulses

    dt, ui, origin = 1e-12, 500e-12, 2000
    wave = np.zeros(6000)
    wave[origin + 250] = 1.0
    pulses = Pulses(channel="long", ui=ui, dt=dt, origin=origin, through=wave, aggressors=(), gain=1.0,
                    preamp_delay=0.0, flight=0.0, strobe=np.zeros(8))
    for phase in (250e-12, 3.25e-9, 5.25e-9):
        index = pulses.cursor_range(phase, phase)
        assert pulses.sample(wave, phase + index * ui).max() == 1.0
