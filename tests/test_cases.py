"""Logic case files: writing, reading back and rejecting."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from test_model import EXAMPLE, hand_pulses, trapezoid

from model import cases, eyescan, training
from model.cases import CaseError, read_case
from model.params import BITS, EDGES, load


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    params = load(EXAMPLE)
    params.even_offset_mv = np.array([0, 12.5, 0, 0, 0, 0, -140.0, 0])
    params.skew_ps = np.array([0, 0, 0, 35.0, 0, 0, 0, 0])
    params.stuck_odd = [-1, -1, -1, -1, 0, -1, -1, -1]
    pulses = hand_pulses(lambda t: trapezoid(t, high=0.4))
    result, decisions = training.train(params, pulses, "short", draws=0)
    scan = eyescan.classify(*eyescan.reading_bounds(params, pulses, decisions, result))
    values = cases.describe("known", "short", params, pulses, result, scan, seed=7)
    path = tmp_path_factory.mktemp("case") / "known.txt"
    cases.write_case(path, values, command="a test")
    return params, result, values, path


def test_known_case_round_trips(written):
    params, result, values, path = written
    read = read_case(path)
    assert set(read) == set(values)
    for name, expected in values.items():
        if isinstance(expected, str):
            assert read[name] == expected
        elif isinstance(expected, list) and expected and isinstance(expected[0], str):
            assert read[name] == expected
        else:
            assert np.allclose(read[name], expected, rtol=1e-5, atol=1e-9), name
    assert read["case"] == "known" and read["seed"] == 7
    assert len(read["pulse_v"]) == 16000 // cases.PULSE_DECIMATION
    assert read["pulse_step_ps"] == 4.0 and read["pulse_t0_ps"] == -2000.0
    assert read["expect_trim_even"][6] == 31 and read["expect_trim_even_flag"][6] == 2
    assert read["expect_trim_odd_flag"][4] == 1 and read["expect_dead"][4] == 1
    assert read["stuck_odd"] == params.stuck_odd
    assert read["expect_deskew"] == result.timing.deskew
    assert len(read["expect_scan"]) == 64 * 128


def test_dqs_shift_has_the_sign_of_the_receiver_offset(written):
    read = read_case(written[3])
    # Trim code 16 leaves no offset, a higher code a higher threshold, which delays the rising crossing
    assert read["dqs_shift_even_ps"][16] == pytest.approx(0.0, abs=1e-9)
    assert read["dqs_shift_even_ps"][20] > 0 > read["dqs_shift_odd_ps"][20]
    assert read["dqs_shift_even_ps"][12] < 0


# Eye scan reading over the codes that the logic may train

@pytest.fixture(scope="module")
def scanned():
    params = load(EXAMPLE)
    # A DQS trim step that moves the strobe edges by about 9.5 ps, more than a deskew step, so that a code of
    # the DQS receiver's trim shows in the map
    params.dqs_trim_step_mv = 60.0
    # Edges of 400 ps: at thresholds away from the middle the eye closes inside the deskew range, so that moves
    # of the sampling phase show in the map as well as moves of the threshold
    pulses = hand_pulses(lambda t: trapezoid(t, edge=400e-12, high=0.4))
    result, decisions = training.train(params, pulses, "short", draws=0)
    low, high = eyescan.reading_bounds(params, pulses, decisions, result)
    return params, pulses, decisions, result, low, high


def moved(params, pulses, decisions, result, step, dqs_step):
    """The model's error map with the strobe, the duty code and every slicer trim one code away in one
    direction and the DQS receiver's trim one code away in another, through the model's own sweeps."""
    dqs = result.trims["dqs"]
    trims = {"dqs": replace(dqs, code=dqs.code + dqs_step,
                            residual_mv=dqs.residual_mv + dqs_step * params.dqs_trim_step_mv)}
    for edge in EDGES:
        trims[edge] = [replace(t, code=t.code + step, residual_mv=t.residual_mv + step * params.slicer_trim_step_mv)
                       for t in result.trims[edge]]
    shift = pulses.strobe_shift(trims["dqs"].residual_mv * 1e-3)
    sweeps = training.Sweeps(params, decisions, pulses.gain, trims, shift)
    timing = replace(result.timing, strobe=result.timing.strobe + step)
    other = replace(result, timing=timing, duty=[d + step for d in result.duty], trims=trims, sweeps=sweeps)
    return eyescan.eye_scan(params, decisions, other)


def test_scan_bounds_hold_the_map_one_code_away(scanned):
    params, pulses, decisions, result, low, high = scanned
    at_model = eyescan.eye_scan(params, decisions, result)
    assert (low <= at_model + 1e-12).all() and (at_model <= high + 1e-12).all()
    expected = eyescan.classify(low, high)
    edges = 0
    # A higher DQS trim makes the rising strobe edge later and the falling one earlier, so the odd slicer's
    # largest moves come with the DQS trim stepped against the other codes
    for step, dqs_step in ((1, 1), (-1, -1), (1, -1), (-1, 1)):
        rates = moved(params, pulses, decisions, result, step, dqs_step)
        assert (low <= rates + 1e-12).all() and (rates <= high + 1e-12).all()
        # Points open at the model's codes that the move closes past the open limit read either way
        edge = (at_model < eyescan.OPEN_BER) & (rates >= eyescan.OPEN_BER)
        assert (expected[edge] == -1).all()
        edges += edge.sum()
    assert edges > 10


def test_scan_reading_is_decisive_inside_and_outside_the_eye(scanned):
    params, _, _, result, low, high = scanned
    expected = eyescan.classify(low, high)
    assert expected[result.timing.deskew[0], result.vref] == 0
    # The pulse rises and falls linearly over 400 ps centred on the bit boundaries and settles at 0.4 V, with
    # a gain of one and no offset: at 0.2 V the eye spans the bit, and no threshold over 0.4 V opens it
    taps = params.vref_taps_v
    middle = (taps > 0.18) & (taps < 0.22)
    assert middle.any() and (expected[:, middle] == 0).all()
    assert (expected[:, taps > 0.42] == 1).all()


def test_scan_steps_stay_inside_a_range():
    assert eyescan.steps(0, 256) == [0, 1]
    assert eyescan.steps(255, 256) == [-1, 0]
    assert eyescan.steps(7, 16) == [-1, 0, 1]


def test_no_scan_of_a_dead_bit(scanned):
    params, pulses, decisions, result, _, _ = scanned
    dead = replace(params, dead=[True] + [False] * (BITS - 1))
    low, high = eyescan.reading_bounds(dead, pulses, decisions, result)
    assert (low == 0.5).all() and (high == 0.5).all()


def lines_of(path):
    return path.read_text().splitlines()


@pytest.mark.parametrize("change", [
    lambda lines: lines + ["colour blue"],
    lambda lines: [line for line in lines if not line.startswith("skew_ps ")],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("skew_ps ") else line for line in lines],
    lambda lines: [line + " 1" if line.startswith("expect_vref ") else line for line in lines],
    lambda lines: ["seed x" if line.startswith("seed ") else line for line in lines],
    lambda lines: ["dead 0 0 2 0 0 0 0 0" if line.startswith("dead ") else line for line in lines],
    lambda lines: ["stuck_even 0 0 0 0 0 0 0 -2" if line.startswith("stuck_even ") else line for line in lines],
    lambda lines: ["channel medium" if line.startswith("channel ") else line for line in lines],
    lambda lines: ["gain nan" if line.startswith("gain ") else line for line in lines],
    lambda lines: lines + [next(line for line in lines if line.startswith("rj_ps "))],
    lambda lines: [line for line in lines if not line.startswith("expect_scan_bit ")],
    lambda lines: lines[:len(lines) // 2],
    lambda lines: [],
])
def test_garbled_or_short_file_fails(written, tmp_path, change):
    path = tmp_path / "case.txt"
    path.write_text("\n".join(change(lines_of(written[3]))) + "\n")
    with pytest.raises(CaseError):
        read_case(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CaseError):
        read_case(tmp_path / "none.txt")


def test_standard_set_covers_the_listed_cases():
    names = {case.name: case for case in cases.standard_cases()}
    for name in ("healthy_long", "healthy_short", "offset_positive", "offset_negative", "skew_late", "skew_early",
                 "duty_error", "ui_off", "stuck_slicer", "dead_dq", "dead_dqs", "dqs_offset_beyond_trim",
                 "windows_apart", "random_long_1", "slow_long", "fast_short"):
        assert name in names
    short = [case for case in names.values() if case.name.startswith("random_short_")]
    assert len(short) >= 20 and {case.channel for case in short} == {"short"}
    assert names["ui_off"].changes["skew_ps"].tolist() == [0.0] * 7 + [300.0]
    assert names["dead_dqs"].changes["dqs_dead"] and names["dead_dqs"].changes["even_offset_mv"][0] == 60.0
    assert names["windows_apart"].changes["duty_error_ps"][3] == -200.0
    assert names["offset_positive"].changes["even_offset_mv"].max() > 120
    assert names["offset_negative"].changes["odd_offset_mv"].min() < -120
    assert np.array_equal(cases.random_byte(1)["skew_ps"], cases.random_byte(1)["skew_ps"])
    assert len(cases.random_byte(2)["even_offset_mv"]) == BITS


def test_committed_cases_read_back():
    folder = Path(__file__).parent / "cases" / "logic"
    names = {case.name for case in cases.standard_cases()}
    found = {path.stem: read_case(path) for path in folder.glob("*.txt")}
    assert set(found) == names
    assert found["dead_dqs"]["expect_timeout"] == 1 and "expect_scan" not in found["dead_dqs"]
    assert found["dead_dqs"]["expect_trim_even"] == [16] * BITS and found["dead_dqs"]["expect_trim_odd"] == [16] * BITS
    assert found["dead_dqs"]["expect_trim_dqs"] == 10
    assert found["windows_apart"]["expect_duty"][3] == 15 and found["windows_apart"]["expect_duty_clipped"][3] == 1
    assert all(found[name]["expect_timing_error"] == 0 for name in names if name.startswith("random_short_"))
    assert found["ui_off"]["expect_phase"][7] == 1
    assert found["stuck_slicer"]["expect_dead"][4] == 1 and found["stuck_slicer"]["expect_trim_even_flag"][4] == 2
