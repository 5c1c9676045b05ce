"""Tests of the statistical eye model."""

import importlib.util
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
from model import eyescan, pattern, pulse, stateye, training
from model.cases import read_case
from model.params import BITS, ParamsError, load, read_steps

CASES = Path(__file__).parent / "cases"
EXAMPLE = CASES / "params_tt_example.toml"
UI = 500e-12
RJ = math.hypot(2e-12, 2e-12)

_spec = importlib.util.spec_from_file_location("preamp_steps", CASES / "preamp_steps.py")
preamp_steps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(preamp_steps)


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
    for name in ("preamp_long_steps.txt", "preamp_short_steps.txt"):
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
    assert params.strobe_ps(8 * 3 + 2, "odd") == pytest.approx(373 + 9.5)
    assert params.deskew_ps(32, "even") == 0 and params.deskew_ps(33, "odd") == pytest.approx(4.75)
    assert params.duty_step_ps == 4.75
    assert params.rj_ps == pytest.approx(2 * math.sqrt(2))
    assert list(params.even_offset_mv) == [0.0] * BITS
    assert params.noise_source == {"slicer": "default", "dqs": "default"} and params.slicer_noise_mv == 1.0


def test_per_bit_figures_and_noise(tmp_path):
    byte = ("[byte]\nskew_ps = [0, 10, 0, 0, 0, 0, 0, -20]\nduty_error_ps = [5, 0, 0, 0, 0, 0, 0, 0]\n"
            "stuck_even = [-1, -1, 1, -1, -1, -1, -1, -1]\nstuck_odd = [-1, -1, -1, -1, -1, 0, -1, -1]\n"
            "dead = [false, false, false, true, false, false, false, false]\ndqs_dead = true\n\n[jitter]")
    path = example_copy(tmp_path, {
        "even_offset_mv = 0.0": "even_offset_mv = [1, 2, 3, 4, 5, 6, 7, 8]\nslicer_noise_mv = 1.7",
        "odd_offset_mv = 0.0": "odd_offset_mv = -3.5",
        "[dqs_receiver]": "[dqs_receiver]\ndqs_noise_mv = 0.6",
        "[jitter]": byte})
    params = load(path)
    assert list(params.even_offset_mv) == [1, 2, 3, 4, 5, 6, 7, 8]
    assert list(params.odd_offset_mv) == [-3.5] * BITS
    assert params.stuck_even[2] == 1 and params.stuck_odd[5] == 0 and params.stuck_even[0] == -1
    assert params.dead[3] and params.dqs_dead
    assert (params.slicer_noise_mv, params.dqs_noise_mv) == (1.7, 0.6)
    assert params.noise_source == {"slicer": "measured", "dqs": "measured"}
    assert params.skew_ps[7] == -20 and params.duty_error_ps[0] == 5


def test_sampling_phases_even_odd_duty_and_skew(tmp_path):
    params = load(EXAMPLE)
    params.strobe_even_ps = 5.0 * np.arange(256)
    params.strobe_odd_ps = 5.0 * np.arange(256) + 30.0
    params.deskew_even_ps = 4.0 * (np.arange(64) - 32)
    params.deskew_odd_ps = 6.0 * (np.arange(64) - 32)
    params.duty_step_ps = 3.0
    params.dq_delay_ps = 100.0
    params.skew_ps = np.array([0, 40, 0, 0, 0, 0, 0, 0.0])
    params.duty_error_ps = np.array([0, -7, 0, 0, 0, 0, 0, 0.0])
    assert params.sample_phase_ps(100, 34, "even", 0) == pytest.approx(500 + 8 - 100)
    assert params.sample_phase_ps(100, 34, "odd", 0) == pytest.approx(530 + 12 - 100)
    # A higher duty code delays the odd instant only, a later bit samples earlier
    assert params.sample_phase_ps(100, 34, "odd", 0, duty=11) == pytest.approx(530 + 12 - 100 + 9)
    assert params.sample_phase_ps(100, 34, "even", 0, duty=11) == pytest.approx(500 + 8 - 100)
    assert params.sample_phase_ps(100, 34, "odd", 1, duty=6) == pytest.approx(530 + 12 - 100 - 40 - 6 - 7)


@pytest.mark.parametrize("old, new", [
    ("delay_ps = 95.0", ""),
    ("trim_step_mv = 7.5", "trim_step = 7.5"),
    ("[jitter]", "[jitters]"),
    ("[duty]", "[duties]"),
    ("step_ps = 4.75", "step_ps = -4.75"),
    ("termination_ohm = 60.2", 'termination_ohm = "sixty"'),
    ("even_ps = [\n    250.00, 254.75", "even_ps = [\n    254.75"),
    ('long_file = "preamp_long_steps.txt"', 'long_file = "missing.txt"'),
    ("delay_ps = 55.4", ""),
    ("corner = \"tt\"", "corner = tt"),
    ("even_offset_mv = 0.0", "even_offset_mv = [1, 2, 3]"),
    ("[jitter]", "[byte]\nstuck_even = [-1, -1, 2, -1, -1, -1, -1, -1]\n\n[jitter]"),
    ("[jitter]", "[byte]\ndead = [0, 0, 0, 0, 0, 0, 0, 0]\n\n[jitter]"),
    ("[jitter]", "[byte]\ndqs_dead = 1\n\n[jitter]"),
    ("[dqs_receiver]", "[dqs_receiver]\ndqs_noise_mv = 0"),
])
def test_bad_parameter_file_fails(tmp_path, old, new):
    with pytest.raises(ParamsError):
        load(example_copy(tmp_path, {old: new}))


def garble_two_columns(data):
    return data[:, :2]


def garble_second_rise(data):
    data = data.copy()
    dip = (data[:, 0] > 3.2e-9) & (data[:, 0] < 3.4e-9)
    data[dip, 1] = data[0, 1]
    return data


def garble_uneven_time(data):
    data = data.copy()
    data[100:, 0] += 0.5e-12
    return data


def garble_inverted_output(data):
    data = data.copy()
    data[:, 2] = -data[:, 2]
    return data


def garble_short_record(data):
    return data[data[:, 0] < 5e-9]


@pytest.mark.parametrize("garble", [garble_two_columns, garble_second_rise, garble_uneven_time,
                                    garble_inverted_output, garble_short_record])
def test_garbled_preamp_file_fails(tmp_path, garble):
    path = example_copy(tmp_path)
    data = np.loadtxt(tmp_path / "preamp_short_steps.txt")
    np.savetxt(tmp_path / "preamp_short_steps.txt", garble(data))
    with pytest.raises(ParamsError):
        load(path)


def test_text_in_preamp_file_fails(tmp_path):
    path = example_copy(tmp_path)
    with open(tmp_path / "preamp_long_steps.txt", "a") as handle:
        handle.write("7.0e-9 0.15 nan-ish\n")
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


def one_pole_ramp(t, tau, edge):
    """One pole's response to a unit ramp step of the given edge, centred on t = 0 (hand integration)."""
    t = t + edge / 2
    if t <= 0:
        return 0.0
    if t <= edge:
        return (t - tau * (1 - math.exp(-t / tau))) / edge
    return 1 - tau / edge * (math.exp(edge / tau) - 1) * math.exp(-t / tau)


def step_pulse(tmp_path, rise_delay, fall_delay, gain=2.5):
    """The model's bit at the pad (no channel) through recorded steps of a 2 GHz pole, with its time axis."""
    path = tmp_path / "steps.txt"
    np.savetxt(path, preamp_steps.record(gain, 2e9, rise_delay, fall_delay))
    steps = read_steps(path)
    dt, points, freqs, band = pulse.grid()
    measured_gain, rise, fall = pulse.receiver_responses(steps, points, dt, band, 0.0)
    launch = pulse.LAUNCH_UI * UI
    spectrum = pulse.bit_response(freqs[band], rise, fall) * np.exp(-2j * np.pi * freqs[band] * launch)
    wave = pulse.to_time(spectrum, band, points, dt)
    return measured_gain, np.arange(points) * dt - launch, wave


def test_receiver_uses_each_edge_in_its_own_right(tmp_path):
    # The pad bit's edges are 60 ps ramps at 0 and UI. Through a 2 GHz pole delayed 10 ps on a rising
    # step and 40 ps on a falling one, the output must cross half its height one pole delay plus 10 ps
    # after 0 and plus 40 ps after UI, and reach 2.5 x 0.5 V at its top. A swap of the edges moves both
    # crossings by 30 ps, and a factor of 2 in the gain or a delay misses too.
    tau = 1 / (2 * math.pi * 2e9)
    half = brentq(lambda t: one_pole_ramp(t, tau, pulse.EDGE) - 0.5, -1e-10, 1e-9)
    for rise_delay, fall_delay in ((10e-12, 40e-12), (40e-12, 10e-12)):
        gain, t, wave = step_pulse(tmp_path, rise_delay, fall_delay)
        assert gain == pytest.approx(2.5, rel=1e-3)
        level = 0.5 * 2.5 * 0.5
        up = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0][0]
        down = np.nonzero((wave[:-1] >= level) & (wave[1:] < level))[0][0]
        assert t[up] == pytest.approx(half + rise_delay, abs=1e-12)
        assert t[down] == pytest.approx(UI + half + fall_delay, abs=1e-12)
        top = 2.5 * 0.5 * one_pole_ramp(UI + min(rise_delay, fall_delay) - rise_delay, tau, pulse.EDGE)
        assert wave.max() == pytest.approx(top, rel=0.02)
        # the bit settles back to zero, so both edges carry the same gain
        assert abs(wave[np.searchsorted(t, 20 * UI)]) < 1e-3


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


def test_fold_puts_a_phase_into_its_own_ui():
    assert stateye.fold(1.3e-9, UI) == pytest.approx(0.3e-9)
    assert stateye.fold(-0.1e-9, UI) == pytest.approx(0.4e-9)
    assert stateye.fold(0.2e-9, UI) == pytest.approx(0.2e-9)


def test_open_interval_interpolates_both_edges_in_log():
    # log10 BER falls 1 a ps from -10 at 100 ps to -14 at 104 ps, and rises 2 a ps from -17 at 396 ps
    phases = np.arange(0, 500) * 1e-12
    logs = np.full(500, -20.0)
    logs[:101] = -10.0
    logs[101:105] = -10.0 - np.arange(1, 5)
    logs[396:] = np.minimum(-19.0 + 2.0 * (np.arange(396, 500) - 395), -10.0)
    left, right = stateye.open_interval(phases, 10.0 ** logs, 250e-12)
    assert left == pytest.approx(102e-12, abs=1e-15)
    assert right == pytest.approx(398.5e-12, abs=1e-15)
    assert stateye.open_interval(phases, 10.0 ** logs, 50e-12) is None
    assert stateye.sampling_error(phases, 10.0 ** logs, 260e-12) == pytest.approx(260e-12 - 250.25e-12)
    assert stateye.sampling_error(phases, 10.0 ** logs, 240e-12) == pytest.approx(240e-12 - 250.25e-12)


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


@pytest.mark.parametrize("stuck, code, flag", [(1, 31, "high"), (0, 0, "low")])
def test_stuck_slicer_saturates_calibration(stuck, code, flag):
    result = training.calibrate(0.0, 7.5, 1.0, stuck=stuck)
    assert (result.code, result.flag) == (code, flag)


def test_each_slicer_calibrates_on_its_own_offset(tmp_path):
    params = load(EXAMPLE)
    params.even_offset_mv = np.array([40.0, -40.0, 0, 0, 0, 0, 0, 0])
    params.odd_offset_mv = np.array([-40.0, 40.0, 0, 0, 0, 0, 0, 0])
    trims = training.calibrate_byte(params)
    assert [trims["even"][b].code for b in (0, 1, 2)] == [11, 22, 16]
    assert [trims["odd"][b].code for b in (0, 1, 2)] == [22, 11, 16]


def test_calibration_near_a_trip_point_is_marginal():
    outcomes = training.calibration_outcomes(120.0, 7.5, 1.0)
    assert sum(outcomes.values()) == pytest.approx(1.0)
    result = training.calibrate(120.0, 7.5, 1.0)
    assert result.p_flag > training.MARGINAL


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
    text = (out / "codes.toml").read_text()
    codes = tomllib.loads(text)["short"]
    assert codes["strobe"] == result.timing.strobe
    assert len(codes["deskew"]) == BITS and len(codes["duty"]) == BITS
    assert codes["duty"] == result.duty
    assert codes["flags"]["phase"][3] is True
    assert codes["flags"]["fallback"] is result.fallback
    assert codes["flags"]["duty_clipped"] == result.duty_clipped
    assert codes["trim_even"] == [16] * BITS and codes["flags"]["trim_even"] == [""] * BITS
    assert "marginal" in codes["probability"] and len(codes["probability"]["deskew"]) == BITS
    assert codes["probability"]["strobe"] == result.probability["expect_strobe"]
    assert 'noise = "slicer default, dqs default"' in text
    for name in ("eye_short_model.png", "bathtub_short_model.png", "eyescan_short.csv", "eyescan_short.png",
                 "case_short.txt"):
        assert (out / name).stat().st_size > 0


def test_eye_scan_is_open_at_the_trained_point(ideal_run):
    params, _, result, out = ideal_run
    rates = np.load(out / "eyescan_short.npy")
    assert rates.shape == (64, 128)
    assert rates[result.timing.deskew[0], result.vref] < 1e-6
    assert rates[0, 0] > 1e-2 and rates[0, 127] > 1e-2
    assert rates[63, 63] < 1e-6
    expected = np.array(read_case(out / "case_short.txt")["expect_scan"]).reshape(64, 128)
    assert expected[result.timing.deskew[0], result.vref] == 0
    assert (rates[expected == 1] > 1e-2).all() and (rates[expected == 0] < 1e-6).all()


@pytest.mark.parametrize("rate, expected", [(0.0, 0), (9e-7, 0), (1e-6, -1), (5e-3, -1), (1e-2, -1), (0.02, 1)])
def test_eye_scan_classes(rate, expected):
    rates = np.full((3, 3), rate)
    assert eyescan.classify(rates, rates)[1, 1] == expected


def test_eye_scan_point_that_a_code_step_moves_is_not_decisive():
    low = np.array([[0.0, 0.0, 0.5], [0.0, 0.02, 0.5]])
    high = np.array([[0.0, 0.02, 0.5], [5e-7, 0.5, 0.5]])
    assert eyescan.classify(low, high).tolist() == [[0, -1, 1], [0, 1, 1]]


def test_unequal_even_and_odd_with_a_negative_aggressor(tmp_path):
    # The odd clock is 15 ps late on every code and bit 2's odd instant 10 ps later still. Training must pull each
    # odd instant back by duty codes of 4.75 ps and leave both slicers at the same place in their UI.
    params = load(EXAMPLE)
    params.strobe_odd_ps = params.strobe_even_ps + 15.0
    params.even_offset_mv = np.array([0, 20.0, 0, 0, 0, 0, 0, 0])
    params.odd_offset_mv = np.array([0, -30.0, 0, 0, 0, 0, 0, 0])
    params.duty_error_ps = np.array([0, 0, 10.0, 0, 0, 0, 0, 0])
    pulses = pulse.build(params, "long", IdealChannel(coupling=-0.05))
    assert min(pulses.aggressors[0]) < -1e-3
    result, _ = training.train(params, pulses, "long", draws=0)
    trims = result.trims
    assert (trims["even"][1].code, trims["odd"][1].code) == (14, 20)
    assert result.thresholds["even"][1] != result.thresholds["odd"][1]
    assert result.duty[0] in (4, 5) and result.duty[2] in (2, 3)
    timing = result.timing
    for b in (0, 2):
        even = result.sweeps.phase(b, "even", timing.strobe, timing.deskew[b], result.duty[b])
        odd = result.sweeps.phase(b, "odd", timing.strobe, timing.deskew[b], result.duty[b])
        assert abs(stateye.fold(odd - even + UI / 2, UI) - UI / 2) < 5e-12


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


def test_pass_window_edges_of_a_clean_trapezoid():
    bits = prbs7(254)
    pulses = hand_pulses(lambda t: trapezoid(t, high=0.5))
    t, v = pattern.waveform(pulses, bits, 1e-9, 130e-9, 0.25)
    for parity in (0, 1):
        early, late = pattern.pass_window(pulses, t, v, bits, 1e-9, 10e-9, 120e-9, parity, 200e-12, 0.0)
        assert early == pytest.approx(-200e-12, abs=1.5e-12)
        assert late == pytest.approx(300e-12, abs=1.5e-12)
    # A threshold 0.1 V up on a 60 ps edge of 0.5 V moves the rising crossing 12 ps late and the falling one early
    early, late = pattern.pass_window(pulses, t, v, bits, 1e-9, 10e-9, 120e-9, 0, 200e-12, 0.1)
    assert early == pytest.approx(-188e-12, abs=1.5e-12)
    assert late == pytest.approx(288e-12, abs=1.5e-12)


def test_window_edges_fold_a_phase_beyond_one_ui():
    # At strobe 130 and deskew 32 the even instant is 804.5 ps after the bit boundary, so the edge launched with
    # bit k decides bit k + 1, 304.5 ps into it. Deskew 16 and 48 put it 80 ps either side.
    params = load(EXAMPLE)
    bits = prbs7(254)
    pulses = hand_pulses(lambda t: trapezoid(t, high=0.5))
    t, v = pattern.waveform(pulses, bits, 1e-9, 130e-9, 0.25)
    trained = {"strobe": 130, "duty": 8, "even": 0.0, "odd": 0.0, "dqs": 0.0}
    edges = pattern.window_edges(params, pulses, trained, t, v, bits, 1e-9, 10e-9, 120e-9)
    for deskew in (16, 48):
        phase = params.sample_phase_ps(130, deskew, "even", 0) % 500
        assert edges[("even", deskew)][0] == pytest.approx(-phase * 1e-12, abs=1.5e-12)
        assert edges[("even", deskew)][1] == pytest.approx((500 - phase) * 1e-12, abs=1.5e-12)
    moved = (params.deskew_ps(48, "even") - params.deskew_ps(16, "even")) * 1e-12
    assert edges[("even", 48)][0] - edges[("even", 16)][0] == pytest.approx(-moved, abs=2e-12)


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
