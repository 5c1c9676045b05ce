"""Tests of the lane measurement code."""

import re
from pathlib import Path

import numpy as np
import pytest

from measure import lane, stimulus
from measure.bits import check_lane, compare, crossings, read_bits, sample_words
from measure.energy import energy_by_group, energy_per_bit
from measure.eye import eye_height, eye_width
from measure.prbs import prbs7, shift
from measure.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"
UI = 500e-12
T0 = 1e-9
BURST_T0 = 4e-9
VDD = 1.8
SETTLE = 30e-9


def ramps(corners, dt=1e-12):
    """Sample a piecewise-linear waveform given as (time, value) corners on a fine grid."""
    times, values = np.array(corners).T
    t = np.arange(times[0], times[-1], dt)
    return t, np.interp(t, times, values)


# PRBS7

def test_prbs7_first_bits_worked_by_hand():
    # seed 1111111, then bit k = bit (k - 7) xor bit (k - 6)
    expected = "1111111" "000000" "1" "00000" "11" "0000" "101"
    assert "".join(map(str, prbs7(len(expected)))) == expected


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_shift_delays_the_sequence():
    bits = prbs7(300)
    moved = shift(bits, 42)
    assert np.array_equal(moved[42:], bits[:-42])
    assert np.array_equal(moved[:42], bits[127 - 42:127])
    with pytest.raises(ValueError):
        shift(bits[:100], 42)


# stimulus

def read_sources(path):
    """Corner points of every PWL source in an include file."""
    text = Path(path).read_text()
    sources = {}
    for card in re.findall(r"^(v\w+ \w+ 0 pwl\(.*?\+ \))", text, re.S | re.M):
        name, node = card.split()[:2]
        tokens = card.split("pwl(", 1)[1].replace(")", " ").split()
        values = [float(x[:-1]) * 1e-12 if x.endswith("p") else float(x) for x in tokens if x != "+"]
        sources[name] = (node, np.array(values[0::2]), np.array(values[1::2]))
    return sources


@pytest.fixture(scope="module")
def stimulus_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("stimulus") / "drv.inc"
    argv = ["--bits", "300", "--ui", "500e-12", "--edge", "60e-12", "--high", "0.5", "--t0", str(BURST_T0),
            "--out", str(path)]
    assert stimulus.main(argv) == 0
    return path


def test_stimulus_sources_and_nodes(stimulus_file):
    sources = read_sources(stimulus_file)
    nodes = {name: node for name, (node, _, _) in sources.items()}
    assert nodes == {"vdrv_dq": "drv_dq_oc", "vdrv_agg1": "drv_agg1_oc", "vdrv_agg2": "drv_agg2_oc",
                     "vdrv_dqs_t": "drv_dqs_t_oc", "vdrv_dqs_c": "drv_dqs_c_oc"}
    for _, times, _ in sources.values():
        assert np.all(np.diff(times) > 0)


def test_stimulus_levels_at_bit_centres(stimulus_file):
    sources = read_sources(stimulus_file)
    bits = prbs7(300)
    centres = BURST_T0 + (np.arange(300) + 0.5) * UI

    def level(name):
        _, times, values = sources[name]
        return np.interp(centres, times, values)

    assert np.array_equal(level("vdrv_dq"), 0.5 * bits)
    assert np.array_equal(level("vdrv_agg1"), 0.5 * shift(bits, 42))
    assert np.array_equal(level("vdrv_agg2"), 0.5 * shift(bits, 84))
    even = np.arange(300) % 2 == 0
    assert np.array_equal(level("vdrv_dqs_t"), 0.5 * even)
    assert np.array_equal(level("vdrv_dqs_c"), 0.5 * ~even)
    assert np.array_equal(read_bits(str(stimulus_file) + ".bits"), bits)


def test_stimulus_edges_centred_and_60ps_long(stimulus_file):
    _, times, values = read_sources(stimulus_file)["vdrv_dqs_t"]
    t, v = ramps(list(zip(times, values)))
    rising = [c for c in crossings(t, v, 0.25) if np.interp(c + 1e-12, t, v) > 0.25]
    falling = [c for c in crossings(t, v, 0.25) if np.interp(c + 1e-12, t, v) < 0.25]
    # two preamble periods, then a rising edge at the start of every even bit
    preamble = BURST_T0 - 4 * UI
    assert np.allclose(rising[:5], preamble + 2 * np.arange(5) * UI, atol=0.01e-12)
    assert np.allclose(falling[:5], preamble + (2 * np.arange(5) + 1) * UI, atol=0.01e-12)
    assert rising[2] == pytest.approx(BURST_T0, abs=0.01e-12)

    # 10 % to 90 % of a linear 60 ps ramp is 48 ps
    low, high = crossings(t, v, 0.05)[0], crossings(t, v, 0.45)[0]
    assert high - low == pytest.approx(48e-12, abs=0.01e-12)
    assert np.all(v[t < preamble - 30e-12] == 0)


def test_stimulus_strobe_idles_at_a_zero_difference(stimulus_file):
    sources = read_sources(stimulus_file)
    _, t_true, v_true = sources["vdrv_dqs_t"]
    _, t_comp, v_comp = sources["vdrv_dqs_c"]
    preamble = BURST_T0 - 4 * UI
    # both legs low from time zero, with one UI of an earlier postamble (DQS_c high) 3 UI before the preamble
    kick = preamble - 3 * UI
    assert np.all(np.interp(np.linspace(0, kick - 31e-12, 10), t_comp, v_comp) == 0)
    assert np.interp(kick + UI / 2, t_comp, v_comp) == 0.5
    before = np.linspace(kick + UI + 31e-12, preamble - 31e-12, 50)
    assert np.all(np.interp(before, t_comp, v_comp) == 0)
    assert np.all(np.interp(np.linspace(0, preamble - 31e-12, 50), t_true, v_true) == 0)

    # DQS_c idles low too, and its preamble starts high against DQS_t's low
    assert np.interp(preamble + UI / 2, t_comp, v_comp) == 0
    assert np.interp(preamble + 3 * UI / 2, t_comp, v_comp) == 0.5

    # one UI of postamble with DQS_t low, then both legs low again
    end = BURST_T0 + 300 * UI
    assert np.interp(end + UI / 2, t_true, v_true) == 0
    assert np.interp(end + UI / 2, t_comp, v_comp) == 0.5
    after = end + UI + np.linspace(31e-12, 5e-9, 20)
    assert np.all(np.interp(after, t_true, v_true) == 0)
    assert np.all(np.interp(after, t_comp, v_comp) == 0)


def test_stimulus_rejects_a_preamble_before_time_zero(tmp_path):
    assert stimulus.main(["--bits", "10", "--t0", "1e-9", "--out", str(tmp_path / "x.inc")]) != 0
    assert stimulus.main(["--bits", "10", "--t0", "2.5e-9", "--out", str(tmp_path / "x.inc")]) != 0


def test_stimulus_rejects_an_edge_longer_than_the_ui(tmp_path):
    assert stimulus.main(["--bits", "10", "--edge", "600e-12", "--out", str(tmp_path / "x.inc")]) != 0


# waveform files

def test_read_real_wrdata_both_layouts():
    for name in ("wrdata_single.txt", "wrdata_pairs.txt"):
        wave = read_wrdata(CASES / name, ["rxclk", "i_vdd"])
        assert len(wave["time"]) == 69
        assert wave["time"][-1] == pytest.approx(1e-9)
        assert np.all(wave["i_vdd"] == -1e-3)
        assert np.allclose(crossings(wave["time"], wave["rxclk"], 0.9), [225e-12, 725e-12])


def test_vector_names_match_without_v():
    wave = read_wrdata(CASES / "wrdata_single.txt", ["v(rxclk)"])
    assert wave["v(rxclk)"] is wave["rxclk"]


BAD_FILES = {
    "empty": "",
    "names only": " time rxclk\n",
    "short row": " time rxclk\n 0 0\n 1e-12\n 2e-12 1\n",
    "long row": " time rxclk\n 0 0\n 1e-12 1 2\n 2e-12 1\n",
    "not a number": " time rxclk\n 0 0\n 1e-12 x\n 2e-12 1\n",
    "nan": " time rxclk\n 0 0\n 1e-12 nan\n 2e-12 1\n",
    "no names": " 0 0\n 1e-12 1\n 2e-12 1\n",
    "name twice": " time rxclk rxclk\n 0 0 0\n 1e-12 1 1\n",
    "time backwards": " time rxclk\n 0 0\n 2e-12 1\n 1e-12 1\n",
    "pairs disagree": " time rxclk time i_vdd\n 0 0 0 0\n 1e-12 1 2e-12 0\n 2e-12 1 3e-12 0\n",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_garbled_wrdata_raises(tmp_path, case):
    path = tmp_path / "wave.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(WaveformError):
        read_wrdata(path, ["rxclk"])


def test_missing_file_and_missing_vector_raise(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(WaveformError, match="rxd0"):
        read_wrdata(CASES / "wrdata_single.txt", ["rxclk", "rxd0"])


# bit compare

def lane_waves(sent, latency, words, flip=None, first_edge=2.3e-9, dt=5e-12):
    """rxd0..rxd7 and rxclk of an ideal lane that delivers sent bits latency UI late.

    Each rxclk edge samples one word, and rxd changes midway between edges.
    """
    period = 8 * UI
    edges = first_edge + period * np.arange(words)
    t = np.arange(0, edges[-1] + period, dt)

    corners = [(0.0, 0.0)]
    for n, edge in enumerate(edges):
        corners += [(edge - 25e-12, n % 2), (edge + 25e-12, 1 - n % 2)]
    corners.append((t[-1] + dt, corners[-1][1]))
    times, levels = np.array(corners).T
    clock = np.interp(t, times, levels)

    rxd = np.zeros((8, len(t)))
    for n, edge in enumerate(edges):
        last = int(np.floor((edge - T0) / UI)) - latency
        word = np.array([sent[last - 7 + i] if last - 7 + i >= 0 else 0 for i in range(8)])
        if flip is not None and flip[0] == n:
            word[flip[1]] ^= 1
        held = (t >= edge - period / 2) & (t < edge + period / 2)
        rxd[:, held] = VDD * word[:, None]
    return t, rxd, clock * VDD


@pytest.fixture(scope="module")
def sent():
    return prbs7(600)


def test_clean_lane_has_no_errors_and_known_offset(sent):
    t, rxd, rxclk = lane_waves(sent, latency=37, words=60)
    errors, checked, offset = check_lane(t, rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI)
    first_edge = 2.3e-9 + 7 * 8 * UI
    last = int(np.floor((first_edge - T0) / UI))
    assert errors == 0
    assert offset == last - 37 - 7
    assert checked == min((60 - 7) * 8, len(sent) - (last - 7))


def test_one_flipped_bit_is_one_error_in_its_place(sent):
    t, rxd, rxclk = lane_waves(sent, latency=37, words=60, flip=(30, 3))
    _, words = sample_words(t, rxd, rxclk, VDD)
    clean = lane_waves(sent, latency=37, words=60)
    _, reference = sample_words(clean[0], clean[1], clean[2], VDD)
    assert np.array_equal(np.argwhere(words != reference), [[30, 3]])

    errors, _, offset = check_lane(t, rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI)
    assert errors == 1
    assert offset == check_lane(*clean, sent, VDD, settle=SETTLE, t0=T0, ui=UI)[2]


def test_both_clock_edges_are_sampled(sent):
    t, rxd, rxclk = lane_waves(sent, latency=5, words=20)
    times, words = sample_words(t, rxd, rxclk, VDD)
    assert len(times) == 20
    assert np.allclose(np.diff(times), 8 * UI, atol=1e-12)

    # sampling on rising edges alone drops every other word
    stream = words[::2].reshape(-1)
    assert compare(stream, sent, 0, 100)[0] > 0


def test_inverted_stream_fails(sent):
    t, rxd, rxclk = lane_waves(sent, latency=20, words=60)
    errors, checked, _ = check_lane(t, VDD - rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI)
    assert errors > checked / 4


def test_reversed_word_order_fails(sent):
    t, rxd, rxclk = lane_waves(sent, latency=20, words=60)
    errors, checked, _ = check_lane(t, rxd[::-1], rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI)
    assert errors > checked / 4


def test_latency_outside_the_window_is_not_a_pass(sent):
    t, rxd, rxclk = lane_waves(sent, latency=60, words=60)
    errors, _, _ = check_lane(t, rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI, max_latency=40)
    assert errors > 0


def test_too_few_bits_raises(sent):
    t, rxd, rxclk = lane_waves(sent, latency=20, words=10)
    with pytest.raises(ValueError):
        check_lane(t, rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI, count=254)
    with pytest.raises(ValueError):
        check_lane(t, rxd, rxclk, sent, VDD, settle=1e-6, t0=T0, ui=UI)


def test_sampling_delay_moves_the_samples(sent):
    t, rxd, rxclk = lane_waves(sent, latency=5, words=20)
    times, _ = sample_words(t, rxd, rxclk, VDD)
    delayed, _ = sample_words(t, rxd, rxclk, VDD, delay=100e-12)
    assert np.allclose(delayed - times, 100e-12)


@pytest.mark.parametrize("fewer_first", [True, False])
def test_compare_picks_the_offset_with_fewest_errors(fewer_first):
    block = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    received = np.tile(block, 10)
    sent = np.tile(block, 12)
    head, tail = [0, 2, 4], [101, 103, 105]
    one, three = (head[:1], tail) if fewer_first else (head, tail[:1])
    sent[one + three] ^= 1
    errors, checked, offset = compare(received, sent, 0, 10, count=100)
    assert (errors, checked, offset) == (1, 100, 0 if fewer_first else 10)


def test_read_bits_rejects_garbage(tmp_path):
    path = tmp_path / "sent.bits"
    path.write_text("1\n0\n2\n")
    with pytest.raises(ValueError):
        read_bits(path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_bits(path)
    with pytest.raises(ValueError):
        read_bits(tmp_path / "absent.bits")


# eye width

def eye_wave(early, late, phase=0.0, bits=64, level=0.1, offset=0.0, rise=40e-12):
    """NRZ PRBS7 whose crossings alternate between early and late about each bit boundary."""
    pattern = prbs7(bits)
    corners = [(0.0, offset - level)]
    previous, changes = 0, 0
    for k, bit in enumerate(pattern):
        if bit == previous:
            continue
        crossing = T0 + k * UI + phase + (early if changes % 2 == 0 else late)
        corners += [(crossing - rise / 2, offset + (2 * previous - 1) * level),
                    (crossing + rise / 2, offset + (2 * bit - 1) * level)]
        previous, changes = bit, changes + 1
    corners.append((T0 + (bits + 2) * UI, corners[-1][1]))
    return ramps(corners)


@pytest.mark.parametrize("early, late, width", [
    (-20e-12, 20e-12, 460e-12),
    (-30e-12, 10e-12, 460e-12),
    (-10e-12, 50e-12, 440e-12),
    (50e-12, -10e-12, 440e-12),
])
def test_eye_width_of_known_crossing_spread(early, late, width):
    t, v = eye_wave(early, late)
    assert eye_width(t, v, UI, 0.0, 2e-9, t[-1]) == pytest.approx(width, abs=0.05e-12)


@pytest.mark.parametrize("phase", [0.0, 250e-12, 490e-12, 495e-12])
def test_eye_width_with_cluster_anywhere_in_the_ui(phase):
    # phase 0 and 490 ps put the crossings on both sides of the fold
    t, v = eye_wave(-20e-12, 20e-12, phase=phase)
    assert eye_width(t, v, UI, 0.0, 2e-9, t[-1]) == pytest.approx(460e-12, abs=0.05e-12)


def test_eye_width_at_an_offset_threshold():
    t, v = eye_wave(-20e-12, 20e-12, offset=0.3)
    assert eye_width(t, v, UI, 0.3, 2e-9, t[-1]) == pytest.approx(460e-12, abs=0.05e-12)


def test_eye_width_ignores_crossings_outside_the_window():
    t, v = eye_wave(-20e-12, 20e-12)
    glitch = (t > 1.7e-9) & (t < 1.8e-9)
    v = np.where(glitch, -v, v)
    assert eye_width(t, v, UI, 0.0, 2e-9, t[-1]) == pytest.approx(460e-12, abs=0.05e-12)
    assert eye_width(t, v, UI, 0.0, 1e-9, t[-1]) < 400e-12


def test_eye_without_crossings_or_outside_window_raises():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        eye_width(t, np.ones_like(t), UI, 0.0, 1e-9, 9e-9)
    t, v = eye_wave(-20e-12, 20e-12)
    with pytest.raises(ValueError):
        eye_width(t, v, UI, 0.0, 2e-9, t[-1] + 1e-9)


def test_eye_height_at_the_centre():
    t, v = eye_wave(-20e-12, 20e-12)
    centre = T0 + 20 * UI + UI / 2
    v = v.copy()
    v[np.abs(t - centre) < 100e-12] *= 0.7
    assert eye_height(t, v, UI, 0.0, 2e-9, t[-1]) == pytest.approx(0.17, abs=1e-6)


# energy

def test_energy_of_1ma_at_1v8_and_2gbps():
    t = np.linspace(0, 20e-9, 2001)
    current = np.full_like(t, -1e-3)
    assert energy_per_bit(t, current, 1.8, 2e-9, 18e-9, 2e9) == pytest.approx(0.9e-12, rel=1e-9)


def test_energy_window_and_sign():
    t = np.linspace(0, 20e-9, 2001)
    current = np.where(t < 10e-9, -2e-3, 0.0)
    assert energy_per_bit(t, current, 1.8, 5.005e-9, 14.995e-9, 2e9) == pytest.approx(0.9e-12, rel=1e-6)
    with pytest.raises(ValueError):
        energy_per_bit(t, -current, 1.8, 2e-9, 18e-9, 2e9)
    with pytest.raises(ValueError):
        energy_per_bit(t, current, 1.8, 2e-9, 21e-9, 2e9)


# command line

def slicer_clock(t, first_rise, period=2 * UI, high=UI, vdd=1.8, edge=30e-12):
    """Clock of the given period rising (10 to 90 %) over edge from first_rise on, low before."""
    phase = np.mod(t - first_rise, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    wave = vdd * (rise - fall)
    return np.where(t < first_rise, 0.0, wave)


def write_lane_run(path, sent, flip=None, odd_late=None):
    t, rxd, rxclk = lane_waves(sent, latency=30, words=70, flip=flip)
    _, pdiff = eye_wave(-20e-12, 20e-12, bits=int(t[-1] / UI) - 2, rise=40e-12)
    pdiff = np.interp(t, np.arange(len(pdiff)) * 1e-12, pdiff)
    clocks = {}
    if odd_late is not None:
        clocks = {"even": slicer_clock(t, 1.1e-9), "odd": slicer_clock(t, 1.1e-9 + UI + odd_late)}
    columns = [t, *rxd, rxclk, np.full_like(t, -5e-3), pdiff] + list(clocks.values())
    names = ["time"] + [f"rxd{n}" for n in range(8)] + ["rxclk", "i_vdd", "pdiff"] + list(clocks)
    np.savetxt(path, np.array(columns).T, fmt="%.9e", header=" ".join(names), comments="")


def test_lane_command_prints_every_figure(tmp_path, sent, capsys):
    write_lane_run(tmp_path / "lane.txt", sent, flip=(20, 6))
    (tmp_path / "sent.bits").write_text("".join(f"{b}\n" for b in sent))
    argv = [str(tmp_path / "lane.txt"), str(tmp_path / "sent.bits"), "--settle", "30e-9", "--vdd", "1.8",
            "--bits", "254"]
    assert lane.main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["bit_errors"]) == 1
    assert int(figures["bits_checked"]) == 254
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(4.5, rel=1e-6)
    assert float(figures["eye_width_ps"]) == pytest.approx(460, abs=0.1)


def test_lane_command_fails_on_a_missing_vector(tmp_path, sent):
    write_lane_run(tmp_path / "lane.txt", sent)
    (tmp_path / "sent.bits").write_text("".join(f"{b}\n" for b in sent))
    argv = [str(tmp_path / "lane.txt"), str(tmp_path / "sent.bits"), "--settle", "30e-9", "--vdd", "1.8",
            "--supply", "i_vlane"]
    assert lane.main(argv) != 0


@pytest.mark.parametrize("late", [23e-12, -41e-12])
def test_lane_command_prints_the_duty_error(tmp_path, sent, capsys, late):
    write_lane_run(tmp_path / "lane.txt", sent, odd_late=late)
    (tmp_path / "sent.bits").write_text("".join(f"{b}\n" for b in sent))
    argv = [str(tmp_path / "lane.txt"), str(tmp_path / "sent.bits"), "--settle", "30e-9", "--vdd", "1.8",
            "--clocks", "even,odd"]
    assert lane.main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["duty_error_ps"]) == pytest.approx(late * 1e12, abs=0.2)


def test_duty_error_reads_the_odd_clock_after_the_even_one():
    t = np.arange(0, 40e-9, 1e-12)
    even = slicer_clock(t, 1.0e-9)
    odd = slicer_clock(t, 1.0e-9 + UI + 30e-12)
    assert lane.duty_error(t, even, odd, 1.8, UI, 5e-9, 35e-9) == pytest.approx(30e-12, abs=0.2e-12)
    assert lane.duty_error(t, odd, even, 1.8, UI, 5e-9, 35e-9) == pytest.approx(-30e-12, abs=0.2e-12)


def test_duty_error_refuses_a_stopped_clock():
    t = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.duty_error(t, slicer_clock(t, 1.0e-9), np.zeros_like(t), 1.8, UI, 5e-9, 35e-9)


def test_lane_command_fails_on_a_missing_clock(tmp_path, sent):
    write_lane_run(tmp_path / "lane.txt", sent, odd_late=10e-12)
    (tmp_path / "sent.bits").write_text("".join(f"{b}\n" for b in sent))
    argv = [str(tmp_path / "lane.txt"), str(tmp_path / "sent.bits"), "--settle", "30e-9", "--vdd", "1.8",
            "--clocks", "even,slow"]
    assert lane.main(argv) != 0


def test_stimulus_starts_at_a_later_bit_of_the_sequence():
    from measure.stimulus import stimulus

    _, bits = stimulus(130, BURST_T0, 500e-12, 60e-12, 0.5, start=5)
    assert list(bits) == list(prbs7(135)[5:])
    _, wrapped = stimulus(130, BURST_T0, 500e-12, 60e-12, 0.5, start=127 + 5)
    assert list(wrapped) == list(bits)
    with pytest.raises(ValueError):
        stimulus(130, BURST_T0, 500e-12, 60e-12, 0.5, start=-1)


# coverage and latency of the lane runs

def test_coverage_of_one_period_on_one_slicer_is_127():
    from measure.bits import slicer_coverage
    assert slicer_coverage([(0, 0, 40, 127)]) == 127


def test_flipped_strobe_covers_every_position_on_both_slicers():
    from measure.bits import slicer_coverage
    assert slicer_coverage([(0, 0, 40, 127), (0, 1, 40, 127)]) == 254


def test_shifted_start_alone_misses_pairs():
    # positions 0 and 63 on the same strobe phase repeat 64 of the pairs
    from measure.bits import slicer_coverage
    assert slicer_coverage([(0, 0, 40, 127), (63, 0, 40, 127)]) == 191
    assert slicer_coverage([(63, 0, 40, 127), (0, 0, 40, 127)]) == 191


def test_coverage_rejects_a_garbled_run():
    from measure import coverage
    assert coverage.main(["0:0:40"]) != 0
    assert coverage.main(["0:0:x:127"]) != 0
    assert coverage.main([]) != 0
    assert coverage.main(["0:0:-1:127"]) != 0


def test_latency_of_an_ideal_lane(sent):
    from measure.bits import latency_ui
    for latency in (37, 20):
        t, rxd, rxclk = lane_waves(sent, latency=latency, words=60)
        _, _, offset = check_lane(t, rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI)
        # first edge 2.3 ns plus whole words: 0.6 UI past a bit boundary
        assert latency_ui(t, rxclk, VDD, SETTLE, offset, T0, UI) == pytest.approx(latency - 0.4, abs=0.01)


def test_stimulus_strobe_phase_moves_dqs_by_one_bit(tmp_path):
    path = tmp_path / "drv.inc"
    argv = ["--bits", "20", "--strobe-phase", "1", "--t0", str(BURST_T0), "--out", str(path)]
    assert stimulus.main(argv) == 0
    sources = read_sources(path)
    centres = BURST_T0 + (np.arange(20) + 0.5) * UI
    odd = np.arange(20) % 2 == 1
    _, times, values = sources["vdrv_dqs_t"]
    assert np.array_equal(np.interp(centres, times, values), 0.5 * odd)
    _, times, values = sources["vdrv_dqs_c"]
    assert np.array_equal(np.interp(centres, times, values), 0.5 * ~odd)
    # the preamble keeps the alternation: DQS_t is high and DQS_c low in the UI before bit 0
    assert np.interp(BURST_T0 - UI / 2, times, values) == 0
    _, times, values = sources["vdrv_dqs_t"]
    assert np.interp(BURST_T0 - UI / 2, times, values) == 0.5
    assert stimulus.main(["--bits", "20", "--strobe-phase", "2", "--out", str(path)]) != 0


def test_errors_from_a_common_first_bit(sent):
    from measure.bits import errors_from, received_stream
    t, rxd, rxclk = lane_waves(sent, latency=20, words=60, flip=(30, 3))
    stream, _ = received_stream(t, rxd, rxclk, VDD, SETTLE, T0, UI)
    _, _, offset = check_lane(t, rxd, rxclk, sent, VDD, settle=SETTLE, t0=T0, ui=UI)
    # the flipped bit is word 30, bit 3: inside a window that starts at the aligned offset, outside one past it
    flipped = offset + (30 - 7) * 8 + 3
    assert errors_from(stream, sent, offset, offset, 200) == 1
    assert errors_from(stream, sent, offset, flipped + 1, 100) == 0
    assert errors_from(stream, sent, offset, flipped, 100) == 1
    with pytest.raises(ValueError):
        errors_from(stream, sent, offset, offset - 1, 100)
    with pytest.raises(ValueError):
        errors_from(stream, sent, offset, offset, len(stream) + 1)


def test_word_window_of_an_ideal_lane(sent):
    from measure.bits import word_window
    t, rxd, rxclk = lane_waves(sent, latency=20, words=40)
    # rxd changes midway between edges 4 ns apart, rxclk edges are 50 ps ramps
    setup, hold = word_window(t, rxd, rxclk, VDD, SETTLE)
    assert setup == pytest.approx(2e-9, abs=10e-12)
    assert hold == pytest.approx(2e-9, abs=10e-12)


def test_word_window_sees_a_late_change(sent):
    from measure.bits import word_window
    t, rxd, rxclk = lane_waves(sent, latency=20, words=40)
    edges = crossings(t, rxclk, VDD / 2)
    edge = edges[edges > SETTLE][5]
    # one line changes 300 ps before an edge: setup drops to 300 ps, hold after it is unchanged
    late = rxd.copy()
    late[2, (t > edge - 300e-12) & (t < edge + 1e-9)] = VDD - late[2, (t > edge - 300e-12) & (t < edge + 1e-9)]
    setup, hold = word_window(t, late, rxclk, VDD, SETTLE)
    assert setup == pytest.approx(300e-12, abs=10e-12)
    assert hold == pytest.approx(1e-9, abs=10e-12)
    with pytest.raises(ValueError):
        word_window(t, rxd, rxclk, VDD, t[-1])


# strobe pulses of a burst at the even slicer clock

def burst_clock(t, first_edge, pulses, period=2 * UI):
    """Even clock of pulses rising edges from first_edge, each high for one UI."""
    clock = np.zeros_like(t)
    for n in range(pulses):
        rise = first_edge + n * period
        clock[(t >= rise) & (t < rise + UI)] = 1.8
    return clock


def test_strobe_pulses_counts_every_sent_pulse():
    # 20 bits with two preamble periods: 2 + 10 rising edges, bit 0's clock edge 1.3 ns after t0
    t = np.arange(0, 20e-9, 1e-12)
    t0 = 4e-9
    clock = burst_clock(t, t0 - 4 * UI + 1.3e-9, 12)
    lost, delay = lane.strobe_pulses(t, clock, 1.8, t0, UI, 20, 2)
    assert lost == 0
    assert delay == pytest.approx(1.3e-9, abs=1.5e-12)


def test_strobe_pulses_reports_lost_preamble_pulses():
    # the two preamble pulses never arrive, so the third edge counted is bit 4's, two periods late
    t = np.arange(0, 20e-9, 1e-12)
    t0 = 4e-9
    clock = burst_clock(t, t0 + 1.3e-9, 10)
    lost, delay = lane.strobe_pulses(t, clock, 1.8, t0, UI, 20, 2)
    assert lost == 2
    assert delay == pytest.approx(1.3e-9 + 4 * UI, abs=1.5e-12)

    # an extra pulse counts negative
    extra = burst_clock(t, t0 - 6 * UI + 1.3e-9, 13)
    assert lane.strobe_pulses(t, extra, 1.8, t0, UI, 20, 2)[0] == -1


def test_strobe_pulses_of_the_later_strobe_phase():
    # 175 bits with DQS_t rising at odd bits: 2 + 87 rising edges, bit 1's clock edge 1.3 ns after its start
    t = np.arange(0, 100e-9, 1e-12)
    t0 = 4e-9
    clock = burst_clock(t, t0 - 3 * UI + 1.3e-9, 89)
    lost, delay = lane.strobe_pulses(t, clock, 1.8, t0, UI, 175, 2, strobe_phase=1)
    assert lost == 0
    assert delay == pytest.approx(1.3e-9, abs=1.5e-12)
    # the same count in the earlier phase misses the 90th pulse
    assert lane.strobe_pulses(t, burst_clock(t, t0 - 4 * UI + 1.3e-9, 89), 1.8, t0, UI, 175, 2)[0] == 1
    with pytest.raises(ValueError):
        lane.strobe_pulses(t, clock, 1.8, t0, UI, 175, 2, strobe_phase=2)


def test_strobe_pulses_refuses_a_stopped_clock_and_no_preamble():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.strobe_pulses(t, np.zeros_like(t), 1.8, 4e-9, UI, 20, 2)
    with pytest.raises(ValueError):
        lane.strobe_pulses(t, burst_clock(t, 2e-9, 12), 1.8, 4e-9, UI, 20, 0)


def test_stimulus_second_burst_follows_the_gap(tmp_path):
    # two bursts of 8 bits, 2 UI apart: the second preamble starts 8 + 1 + 2 UI after the first bit 0
    path = tmp_path / "drv.inc"
    argv = ["--bits", "8", "--bursts", "2", "--gap", "2", "--t0", str(BURST_T0), "--out", str(path)]
    assert stimulus.main(argv) == 0
    sources = read_sources(path)
    _, t_true, v_true = sources["vdrv_dqs_t"]
    _, t_comp, v_comp = sources["vdrv_dqs_c"]
    second = BURST_T0 + (8 + 1 + 2 + 4) * UI
    # both legs low in the gap, and the second burst toggles like the first
    gap = BURST_T0 + np.array([9.5, 10.5]) * UI
    assert np.all(np.interp(gap, t_true, v_true) == 0)
    assert np.all(np.interp(gap, t_comp, v_comp) == 0)
    centres = np.arange(-4, 8) + 0.5
    first = np.interp(BURST_T0 + centres * UI, t_true, v_true)
    assert np.array_equal(np.interp(second + centres * UI, t_true, v_true), first)
    assert np.array_equal(first, 0.5 * (np.arange(-4, 8) % 2 == 0))

    # DQ goes on with the sequence in the second burst
    _, t_dq, v_dq = sources["vdrv_dq"]
    bits = prbs7(16)
    assert np.array_equal(np.interp(second + (np.arange(8) + 0.5) * UI, t_dq, v_dq), 0.5 * bits[8:])
    assert np.array_equal(read_bits(str(path) + ".bits"), bits)
    assert stimulus.main(["--bits", "8", "--gap", "-1", "--out", str(path)]) != 0


def test_energy_by_group_keeps_each_group_apart():
    t = np.linspace(0, 20e-9, 2001)
    currents = {"i_dq_receiver": np.full_like(t, -1e-3), "i_divider": np.full_like(t, -3e-3)}
    found = energy_by_group(t, currents, 1.8, 2e-9, 18e-9, 2e9)
    assert found["i_dq_receiver"] == pytest.approx(0.9e-12, rel=1e-9)
    assert found["i_divider"] == pytest.approx(2.7e-12, rel=1e-9)
    with pytest.raises(ValueError):
        energy_by_group(t, {}, 1.8, 2e-9, 18e-9, 2e9)
    with pytest.raises(ValueError):
        energy_by_group(t, {"i_demux": np.zeros_like(t)}, 1.8, 2e-9, 18e-9, 2e9)


def write_grouped_run(path, sent):
    t, rxd, rxclk = lane_waves(sent, latency=30, words=70)
    _, pdiff = eye_wave(-20e-12, 20e-12, bits=int(t[-1] / UI) - 2, rise=40e-12)
    pdiff = np.interp(t, np.arange(len(pdiff)) * 1e-12, pdiff)
    groups = [np.full_like(t, -1e-3), np.full_like(t, -4e-3)]
    columns = [t, *rxd, rxclk, groups[0] + groups[1], pdiff] + groups
    names = ["time"] + [f"rxd{n}" for n in range(8)] + ["rxclk", "i_vdd", "pdiff", "i_slicers", "i_strobe_delay"]
    np.savetxt(path, np.array(columns).T, fmt="%.9e", header=" ".join(names), comments="")


def test_lane_command_prints_the_energy_by_group(tmp_path, sent, capsys):
    write_grouped_run(tmp_path / "lane.txt", sent)
    (tmp_path / "sent.bits").write_text("".join(f"{b}\n" for b in sent))
    argv = [str(tmp_path / "lane.txt"), str(tmp_path / "sent.bits"), "--settle", "30e-9", "--vdd", "1.8",
            "--groups", "i_slicers,i_strobe_delay"]
    assert lane.main(argv) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["energy_slicers_pj_per_bit"]) == pytest.approx(0.9, rel=1e-6)
    assert float(figures["energy_strobe_delay_pj_per_bit"]) == pytest.approx(3.6, rel=1e-6)
    assert float(figures["energy_pj_per_bit"]) == pytest.approx(4.5, rel=1e-6)
    assert lane.main(argv[:-1] + ["i_slicers,i_demux"]) != 0
