import copy
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channel  # noqa: E402

ROOT = channel.ROOT


def lossless(name="short", inductive=0.0, capacitive=0.0):
    """The channel's geometry with every loss removed, 40 ohm lines and the given coupling ratios."""
    params = copy.deepcopy(channel.load(name))
    for segment in channel.SEGMENTS:
        data = params[segment]
        data.update(rdc_ohm_per_mm=0.0, rs_ohm_per_mm=0.0, tan_delta=0.0,
                    l_self_nh_per_mm=0.24, c_self_pf_per_mm=0.24 / 1600 * 1e3,
                    l_mutual_nh_per_mm=0.24 * inductive, c_mutual_pf_per_mm=0.15 * capacitive,
                    l_second_nh_per_mm=0.0, c_second_pf_per_mm=0.0)
    return params


def total_delay(params):
    return sum(params[s]["length_mm"] * 1e-3 * math.sqrt(params[s]["l_self_nh_per_mm"] * 1e-6
                                                         * params[s]["c_self_pf_per_mm"] * 1e-9)
               for s in channel.SEGMENTS)


# Known answers

def test_matched_lossless_line_halves_the_source():
    params = lossless()
    f = np.array([0.0, 1e8, 1e9, 3e9])
    h = channel.dq_transfer(params, f, termination_ohm=40.0, pad_f=0.0)
    assert np.allclose(abs(h["through"]), 0.5, atol=1e-9)
    assert np.allclose(h["next_a1"], 0, atol=1e-9) and np.allclose(h["fext_a2"], 0, atol=1e-9)
    phase = np.exp(-2j * np.pi * f * total_delay(params))
    assert np.allclose(h["through"], 0.5 * phase, atol=1e-9)


def test_matched_lossless_pair_differential():
    h = channel.dqs_transfer(lossless(), np.array([1e9]), termination_ohm=40.0, pad_f=0.0)
    assert abs(abs(h[0]) - 0.5) < 1e-9


def test_next_of_weakly_coupled_line():
    # Backward coupling (kL + kC) / 4 of the line voltage, doubled at a quarter wave
    k_l, k_c = 0.06, 0.04
    params = lossless(inductive=k_l, capacitive=k_c)
    quarter = 1 / (4 * total_delay(params))
    h = channel.dq_transfer(params, np.array([quarter]), termination_ohm=40.0, pad_f=0.0)
    expected = 0.5 * 2 * (k_l + k_c) / 4
    assert abs(h["next_a1"][0]) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("key, value", [("rs_ohm_per_mm", 0.5), ("tan_delta", 0.02)])
def test_single_line_attenuation(key, value):
    # Uncoupled lines, so each is the scalar gamma = sqrt((R (1 + j) + j w L)(w C tan_delta + j w C))
    params = lossless()
    for segment in channel.SEGMENTS:
        params[segment][key] = value
    f = 10e9
    omega = 2 * math.pi * f
    nepers = 0.0
    for segment in channel.SEGMENTS:
        data = params[segment]
        r = data["rs_ohm_per_mm"] * 1e3 * math.sqrt(f / 1e9)
        z = r * (1 + 1j) + 1j * omega * data["l_self_nh_per_mm"] * 1e-6
        y = omega * data["c_self_pf_per_mm"] * 1e-9 * (data["tan_delta"] + 1j)
        nepers += (np.sqrt(z * y)).real * data["length_mm"] * 1e-3
    assert nepers > 0.1
    h = channel.dq_transfer(params, np.array([f]), termination_ohm=40.0, pad_f=0.0)
    assert abs(h["through"][0]) == pytest.approx(0.5 * math.exp(-nepers), rel=0.01)


@pytest.mark.parametrize("name", ["short", "long"])
def test_networks_are_reciprocal_and_passive(name):
    f = np.linspace(0, 10e9, 21)
    for network in (channel.dq_network(name, f), channel.dqs_network(name, f)):
        assert np.allclose(network.s, np.swapaxes(network.s, 1, 2), atol=1e-9)
        assert np.all(np.linalg.svd(network.s, compute_uv=False) <= 1 + 1e-9)
    assert channel.dq_network(name, f).nports == 6 and channel.dqs_network(name, f).nports == 4


def test_dc_gain_is_the_resistive_divider():
    params = channel.load("long")
    r_dc = sum(params[s]["rdc_ohm_per_mm"] * params[s]["length_mm"] for s in channel.SEGMENTS)
    h = channel.dq_transfer(params, np.array([0.0]))
    assert abs(h["through"][0]) == pytest.approx(60 / (40 + r_dc + 60), rel=1e-6)
    assert abs(channel.dq_transfer("short", np.array([0.0]))["through"][0]) == pytest.approx(1.0, rel=1e-6)


def test_pulse_through_lossless_line_is_delayed_half():
    params = lossless()
    t, pulses = channel.pulse_responses(params, termination_ohm=40.0, pad_f=0.0)
    through = pulses["through"]
    assert through.max() == pytest.approx(0.25, abs=2e-3)
    above = t[through > 0.125]
    assert above[-1] - above[0] == pytest.approx(500e-12, abs=6e-12)
    assert (above[0] + above[-1]) / 2 == pytest.approx(100e-12 + 280e-12 + total_delay(params), abs=6e-12)


# Loss

@pytest.mark.parametrize("name", ["short", "long"])
def test_loss_rises_with_frequency(name):
    losses = [channel.loss_db(name, f) for f in (0.5e9, 1e9, 2e9, 3e9, 4e9)]
    assert all(b > a for a, b in zip(losses, losses[1:]))
    assert losses[0] > 0


def test_termination_adds_loss_only_through_the_line():
    assert channel.loss_db("short", termination_ohm=math.inf) != pytest.approx(
        channel.loss_db("short", termination_ohm=60), abs=0.1)


# Bad parameter files

def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        channel.load("no_such_channel")
    with pytest.raises(ValueError):
        channel.load(str(tmp_path / "absent.toml"))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("[board]", "[board"),
    lambda text: text.replace("rs_ohm_per_mm = 0.9", "rs_ohm_per_mm = fast"),
    lambda text: text.replace("c_self_pf_per_mm = 0.160", ""),
    lambda text: text.replace("length_mm = 94.6", "length_mm = -94.6"),
    lambda text: text.replace("[package_rx]", "[package_r]"),
])
def test_garbled_file_fails(tmp_path, damage):
    text = (ROOT / "channel" / "long.toml").read_text()
    garbled = damage(text)
    assert garbled != text
    path = tmp_path / "garbled.toml"
    path.write_text(garbled)
    with pytest.raises(ValueError):
        channel.load(str(path))
    result = subprocess.run(["tclsh", str(ROOT / "channel" / "ladder.tcl"), str(path), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


# Pulse comparison

COLUMNS = ("through", "fext_a1", "fext_a2", "next_a1", "next_a2", "dqs")
STIMULUS = dict(amplitude=0.5, start=100e-12, edge=60e-12, width=500e-12)


def write_pulses(path, bumps, stop=8e-9):
    """The model's own pulses on a 5 ps grid in wrdata layout, with a bump (volts) added to some columns."""
    t, pulses = channel.pulse_responses("short", **STIMULUS)
    grid = np.arange(0, stop + 5e-12, 5e-12)
    columns = []
    for key in COLUMNS:
        wave = np.interp(grid, t, pulses[key])
        wave[800] += bumps.get(key, 0.0)
        columns += [grid, wave]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("bumps, worst", [
    ({"through": 0.010, "fext_a1": 0.004}, "through"),
    ({"through": 0.004, "fext_a1": 0.010}, "fext_a1"),
    ({"next_a2": 0.006, "dqs": 0.004}, "next_a2"),
    ({"next_a2": 0.004, "dqs": 0.016}, "dqs"),
])
def test_compare_finds_the_injected_error(tmp_path, bumps, worst):
    path = tmp_path / "pulses.txt"
    write_pulses(path, bumps)
    errors, peaks = channel.compare("short", path, stop=8e-9, **STIMULUS)
    for key in COLUMNS:
        peak = peaks["dqs" if key == "dqs" else "through"]
        assert errors[key] == pytest.approx(100 * bumps.get(key, 0.0) / peak, abs=0.05)
    assert max(errors, key=errors.get) == worst
    assert peaks["dqs"] == pytest.approx(2 * peaks["through"], rel=0.05)


def test_compare_rejects_short_or_garbled_waveforms(tmp_path):
    path = tmp_path / "pulses.txt"
    write_pulses(path, {}, stop=6e-9)
    with pytest.raises(ValueError):
        channel.compare("short", path, stop=8e-9, **STIMULUS)
    np.savetxt(path, np.zeros((10, 5)))
    with pytest.raises(ValueError):
        channel.compare("short", path, stop=8e-9, **STIMULUS)


# Ladder

def test_ladder_ports_and_bulk_delay(tmp_path):
    out = tmp_path / "long.spice"
    subprocess.run(["tclsh", str(ROOT / "channel" / "ladder.tcl"), str(ROOT / "channel" / "long.toml"), str(out)],
                   check=True)
    text = out.read_text()
    assert ".subckt channel_dq_long near_a1 near_v near_a2 far_a1 far_v far_a2 vss" in text
    assert ".subckt channel_dqs_long near_t near_c far_t far_c vss" in text

    victim = [line.split() for line in text.splitlines() if line.startswith(("Tinv_", "Toutv_"))]
    assert all("rel=10" in line and "z0=40" in line for line in victim)
    bulk = sum(float(line[6].removeprefix("td=")) for line in victim)
    assert bulk == pytest.approx(0.7 * total_delay(channel.load("long")), rel=1e-4)
    assert victim[-1][3] == "far_v"
