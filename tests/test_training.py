"""Training rules on hand-built pass maps."""

import math
import types

import numpy as np
import pytest

from model import training
from model.params import BITS, STROBE_CODES, load
from model.training import DESKEW_RESET, DUTY_RESET, VREF_CODES
from test_model import EXAMPLE

CODES = np.arange(STROBE_CODES)
PERIOD_CODES = 100


class Geometry:
    """Every slicer's pass windows as diamonds in (vref, strobe code) that repeat every 100 codes, one checker phase
    each. At vref distance dv from the eye's centre the window spans centre - (half - left dv) to
    centre + (half - right dv), and deskew and duty codes move it by codes_per_duty codes a step."""

    def __init__(self, centre=70.0, half=20.0, left=1.0, right=1.0, eye_vref=64, codes_per_duty=1.0):
        self.centre = centre
        self.half = half
        self.left = left
        self.right = right
        self.eye_vref = eye_vref
        self.codes_per_duty = codes_per_duty
        self.skew = np.zeros(BITS)
        self.odd_shift = np.zeros(BITS)
        self.dead = np.zeros(BITS, dtype=bool)
        self.calls = []

    def windows(self, bit, edge, vref, deskew, duty):
        centre = self.centre + self.skew[bit] - (deskew - DESKEW_RESET)
        if edge == "odd":
            centre += self.odd_shift[bit] - (duty - DUTY_RESET) * self.codes_per_duty
        distance = abs(vref - self.eye_vref)
        low, high = self.half - self.left * distance, self.half - self.right * distance
        return [(centre + k * PERIOD_CODES - low, centre + k * PERIOD_CODES + high, k) for k in range(-2, 4)
                if low + high >= 0]

    def passes(self, bit, edge, vref, deskew, duty, codes):
        passes = np.zeros(len(codes), dtype=bool)
        phases = np.full(len(codes), training.NO_PHASE)
        if self.dead[bit]:
            return passes, phases
        for first, last, k in self.windows(bit, edge, vref, deskew, duty):
            inside = (codes >= first - 1e-9) & (codes <= last + 1e-9)
            passes |= inside
            phases[inside] = k
        return passes, phases


class FakeSweeper:
    def __init__(self, geometry):
        self.geometry = geometry

    def strobe(self, vref, deskew, duty):
        self.geometry.calls.append(("strobe", vref, tuple(deskew), tuple(duty)))
        out = {}
        for edge in ("even", "odd"):
            maps = [self.geometry.passes(b, edge, vref, deskew[b], duty[b], CODES) for b in range(BITS)]
            out[edge] = (np.array([m[0] for m in maps]), np.array([m[1] for m in maps]))
        return out

    def vref(self, strobe, deskew, duty):
        out = {}
        for edge in ("even", "odd"):
            maps = [[self.geometry.passes(b, edge, v, deskew[b], duty[b], np.array([strobe])) for v in
                     range(VREF_CODES)] for b in range(BITS)]
            out[edge] = (np.array([[m[0][0] for m in row] for row in maps]),
                         np.array([[m[1][0] for m in row] for row in maps]))
        return out


def train(geometry, vref_start=64):
    return training.timing_rule(FakeSweeper(geometry), vref_start)


# Runs and the byte run

def pass_map(windows, phase=1):
    passes = np.zeros((BITS, STROBE_CODES), dtype=bool)
    phases = np.zeros((BITS, STROBE_CODES), dtype=int)
    for bit, found in windows.items():
        for run in found:
            first, last = run[:2]
            passes[bit, first:last + 1] = True
            phases[bit, first:last + 1] = run[2] if len(run) > 2 else phase
    return passes, phases


def byte_run(windows, overlap=None):
    passes, phases = pass_map(windows)
    return training.byte_run(passes, phases, passes.any(axis=1), overlap)


def test_runs_bridge_two_codes_only():
    good = np.zeros(20, dtype=bool)
    good[[2, 3, 6, 7, 11]] = True
    assert training.runs(good) == [(2, 7), (11, 11)]


def test_byte_run_needs_five_bits():
    assert byte_run({b: [(100, 140)] for b in range(5)}) == (100, 140, 1)
    assert byte_run({b: [(100, 140)] for b in range(4)}) is None


def test_byte_run_bridges_gaps_and_ignores_short_runs():
    assert byte_run({b: [(100, 109), (112, 140)] for b in range(5)})[:2] == (100, 140)
    assert byte_run({b: [(100, 109), (113, 140)] for b in range(5)})[:2] == (113, 140)
    assert byte_run({b: [(30, 30), (50, 60), (100, 140)] for b in range(5)})[:2] == (100, 140)


def test_byte_run_avoids_code_zero_and_a_run_a_bit_window_ends_on():
    assert byte_run({b: [(0, 40), (100, 140)] for b in range(5)})[:2] == (100, 140)
    windows = {b: [(10, 40), (100, 140)] for b in range(5)}
    windows[5] = [(0, 45), (100, 140)]
    assert byte_run(windows)[:2] == (100, 140)


def test_byte_run_is_void_only_for_a_bit_it_counts():
    # Bit 5's window from code 0 is on another checker phase, so the run at 10 does not count it
    windows = {b: [(10, 40), (100, 140)] for b in range(5)}
    windows[5] = [(0, 45, 2)]
    assert byte_run(windows)[:2] == (10, 40)


def test_byte_run_keeps_a_counted_bit_whose_other_window_reaches_code_0():
    # Bit 5 counts from code 92 on phase 1, and its phase-0 window from code 0 overlaps the run's first codes
    windows = {b: [(80, 165)] for b in range(5)}
    windows[5] = [(0, 82, 0), (92, 182, 1)]
    assert byte_run(windows)[:2] == (80, 165)
    windows[5] = [(0, 90, 1)]
    assert byte_run(windows) is None


def test_byte_run_with_a_counted_window_open_at_the_top_code():
    # The logic settles on the earliest run before it sees the top code, so a counted bit open there leaves
    # no run; a window that closes three codes before the end does not touch it
    windows = {b: [(200, 240)] for b in range(5)}
    windows[5] = [(200, 253)]
    assert byte_run(windows) is None
    windows[5] = [(200, 252)]
    assert byte_run(windows)[:2] == (200, 240)
    assert byte_run({b: [(200, 253)] for b in range(5)}) is None


def test_offset_run_must_overlap_the_plain_run():
    windows = {b: [(10, 40), (110, 140)] for b in range(5)}
    assert byte_run(windows)[:2] == (10, 40)
    assert byte_run(windows, overlap=(100, 150))[:2] == (110, 140)
    assert byte_run(windows, overlap=(41, 109)) is None


def test_byte_run_needs_the_same_checker_phase():
    assert byte_run({b: [(100, 140, 1 if b < 3 else 2)] for b in range(6)}) is None
    assert byte_run({b: [(100, 140, 1 if b < 5 else 2)] for b in range(6)}) == (100, 140, 1)


# Vref centre and offset growth

def test_offset_grows_by_two_then_stops_at_the_last_run_of_16():
    # The window at the pair spans 2 (20 - offset) + 1 codes: 17 at 12, 13 at 14 and 15 at 13
    timing = train(Geometry(half=20.0))
    assert timing.vref_centre == 64
    assert timing.offset == 12 and not timing.fallback
    assert timing.levels == (52, 76)
    assert timing.strobe == 70


def test_offset_takes_one_more_code_near_the_end():
    # With half 21, offset 14 leaves 15 codes and 13 leaves 17, so the last step is one code
    timing = train(Geometry(half=21.0))
    assert timing.offset == 13 and timing.levels == (51, 77)


def test_offset_follows_a_lopsided_window():
    # Only the early edge closes, 2 codes a vref code: 61 - 2 offset codes, so 22 is the last offset, and the run
    # 40 + 44 .. 100 centres 14 codes later than the plain run 40..100
    timing = train(Geometry(half=30.0, left=2.0, right=0.0))
    assert timing.offset == 22
    assert timing.strobe == (84 + 100) // 2


def test_offset_takes_one_code_at_the_end_of_the_vref_range():
    # Every vref passes, so the centre is 63 and offset 62 + 2 would leave the range, but 63 fits (0 and 126)
    timing = train(Geometry(half=20.0, left=0.1, right=0.1))
    assert timing.vref_centre == 63
    assert timing.offset == 63 and timing.levels == (0, 126)


def test_fallback_keeps_the_plain_run():
    # Closing 3 codes a vref code, offset 2 leaves 7 codes and offset 1 leaves 13
    timing = train(Geometry(half=9.0, left=3.0, right=3.0))
    assert timing.fallback and timing.offset == 0
    assert timing.levels == (64,)
    assert timing.strobe == 70 and not timing.error


def test_vref_centre_is_the_middle_of_the_passing_run():
    # From vref 50 with the eye centred at 70, half 22 leaves a 5-code plain run, and half 40 a vref run 30..110
    assert train(Geometry(half=22.0, eye_vref=70), vref_start=50).error
    timing = train(Geometry(half=40.0, eye_vref=70), vref_start=50)
    assert timing.vref_centre == 70


def test_no_byte_run_keeps_reset_codes():
    geometry = Geometry()
    geometry.dead[:4] = True
    timing = train(geometry)
    assert timing.error and timing.strobe == 0
    assert timing.deskew == [DESKEW_RESET] * BITS and timing.duty == [DUTY_RESET] * BITS


# Per-bit deskew and duty

def test_half_code_edges_are_rounded_once():
    # At offset 12 each run is 16 codes: a centre of c + 0.5 gives the codes c - 7 .. c + 8
    geometry = Geometry(half=20.0)
    geometry.skew[1] = 0.5         # even and odd 63..78: deskew 33
    geometry.skew[2] = -0.5        # 62..77, centre 69.5 is half a code early and rounds up: deskew 32
    geometry.odd_shift[3] = 0.5    # even 62..78, odd 63..78: half a code late, rounds up to duty 9
    geometry.skew[4] = 0.5
    geometry.odd_shift[4] = -0.5   # even 70.5, odd 70: rounded once this is 8, rounding each centre gives 7
    geometry.skew[5] = 0.5
    geometry.odd_shift[5] = 1.0    # even 70.5, odd 71.5: duty 9
    timing = train(geometry)
    assert timing.strobe == 70
    assert timing.deskew[:6] == [32, 33, 32, 32, 33, 33]
    assert timing.duty[:6] == [8, 8, 8, 9, 8, 9]


def test_deskew_both_signs_clipped_and_flagged():
    geometry = Geometry(half=20.0)
    geometry.skew[5] = 30.0
    geometry.skew[6] = 40.0        # 72 needed, clipped to 63
    geometry.skew[7] = -40.0       # -8 needed, clipped to 0
    timing = train(geometry)
    assert timing.deskew[5:] == [62, 63, 0]
    assert timing.clipped == [False] * 6 + [True, True]


def test_odd_run_is_taken_nearest_the_even_centre():
    # Even run 45 codes late, odd 6 codes later still: the odd run of the same UI starts 43 codes from the byte
    # centre and the one a UI earlier ends 41 codes from it, so only the even centre picks the right one
    geometry = Geometry(half=18.0)
    geometry.skew[6] = 45.0
    geometry.odd_shift[6] = 6.0
    timing = train(geometry)
    assert timing.deskew[6] == 63 and timing.clipped[6]
    assert timing.duty[6] == 8 + 6
    assert not timing.duty_clipped[6]


def test_duty_is_measured_again_and_corrected_once():
    # A duty step moves the odd run 1.25 codes. Offset 7 leaves runs of 17 codes: even 62..78, odd 67..83, so
    # the first estimate is 13. At 13 the odd run is 60.75..76.75, read as 61..76, and the correction is -1
    geometry = Geometry(half=15.0, codes_per_duty=1.25)
    geometry.odd_shift[2] = 5.0
    timing = train(geometry)
    assert timing.offset == 7 and timing.strobe == 70
    assert timing.duty[2] == 12
    assert not timing.duty_clipped[2]
    measured_again = [call for call in geometry.calls if call[0] == "strobe" and call[3][2] != DUTY_RESET]
    assert measured_again and all(call[3][2] == 13 for call in measured_again)


@pytest.mark.parametrize("shift, duty", [(12.0, 15), (-10.0, 0)])
def test_duty_beyond_the_trim_range_is_clipped_and_flagged(shift, duty):
    geometry = Geometry(half=20.0)
    geometry.odd_shift[1] = shift
    timing = train(geometry)
    assert timing.duty[1] == duty and timing.duty_clipped[1]
    assert timing.duty_clipped.count(True) == 1


def test_dead_bit_keeps_reset_codes():
    geometry = Geometry(half=20.0)
    geometry.dead[3] = True
    timing = train(geometry)
    assert timing.dead == [False] * 3 + [True] + [False] * 4
    assert timing.deskew[3] == DESKEW_RESET and timing.duty[3] == DUTY_RESET
    assert not any(timing.edge)


def test_a_run_on_an_end_of_the_strobe_range_is_flagged():
    passes, phases = pass_map({0: [(0, 20)], 1: [(240, 255)], 2: [(100, 130)]})
    maps = {"even": (passes, phases), "odd": (passes, phases)}
    assert training.bit_centres(maps, 0, 2 * 30)[2]
    assert training.bit_centres(maps, 1, 2 * 230)[2]
    assert training.bit_centres(maps, 2, 2 * 115) == (230, 230, False)


def test_phase_flag_for_a_bit_one_ui_off():
    # Skewed 60 codes, the run nearest the byte centre is the one a UI earlier, at 30, on another checker phase
    geometry = Geometry(half=20.0)
    geometry.skew[7] = 60.0
    timing = train(geometry)
    assert timing.phase_flag == [False] * 7 + [True]
    assert timing.deskew[7] == 0 and timing.clipped[7]


# Final vref

class GapSweeper(FakeSweeper):
    """Bit 3 fails at some vref codes in the last vref sweep only."""

    def __init__(self, geometry, gap):
        super().__init__(geometry)
        self.gap = gap
        self.vref_sweeps = 0

    def vref(self, strobe, deskew, duty):
        out = super().vref(strobe, deskew, duty)
        self.vref_sweeps += 1
        if self.vref_sweeps == 2:
            for edge in ("even", "odd"):
                out[edge][0][3, self.gap] = False
        return out


@pytest.mark.parametrize("gap, vref", [([50, 51], 64), ([50, 51, 52], 68)])
def test_final_vref_bridges_gaps_of_two_codes_in_every_bit(gap, vref):
    # Every bit passes vref 44 to 84 at the byte centre; a three-code gap splits the run at 52, leaving 53..84
    timing = training.timing_rule(GapSweeper(Geometry(half=20.0), gap), 64)
    assert timing.vref == vref and not timing.vref_error


# Start vref

def test_start_vref_is_half_the_settled_level_at_the_pad():
    # A one-UI pulse of 0.9 V and two aggressors of 0.04 V settle at 0.98 V, 0.245 V at the pad with a gain of 2:
    # tap 62 of 0.05 + k 0.4 / 127 V
    ui, dt = 500e-12, 5e-12
    pulse = np.zeros(400)
    pulse[100:200] = 1.0
    pulses = types.SimpleNamespace(through=0.9 * pulse, aggressors=(0.04 * pulse, 0.04 * pulse), dt=dt, ui=ui,
                                   gain=2.0)
    params = types.SimpleNamespace(vref_taps_v=0.05 + np.arange(VREF_CODES) * 0.4 / 127)
    assert training.start_vref(params, pulses) == 62
    pulses.aggressors = (0 * pulse, 0 * pulse)
    assert training.start_vref(params, pulses) == 56


# Checker seed

def test_seed_probability_known_answers():
    # Odd slicer at 10 %: a clean seed 0.9^4, a right state kept with at most 2 of 8 odd errors (0.9619), so the
    # chain settles at 0.6561 / (1 - 0.9619 x 0.3439)
    assert training.seed_probability(0.0, 0.0) == pytest.approx(1.0)
    assert training.seed_probability(0.0, 0.1) == pytest.approx(0.6561 / (1 - 0.96191 * 0.3439), abs=1e-4)
    # Four seed decisions are odd and three even
    assert training.seed_probability(0.0, 0.3) < training.seed_probability(0.3, 0.0)
    assert training.seed_probability(0.5, 0.5) < 0.01


class FlatSweeps:
    """Both slicers pass at every code, with error rates that leave the seed right half of the time."""

    rate = 0.15

    def slicer(self, bit, edge, vref, deskew, duty):
        return np.ones(STROBE_CODES), np.zeros(STROBE_CODES, dtype=int), np.full(STROBE_CODES, self.rate)


def test_both_slicers_share_one_seed_draw():
    probability = training.seed_probability(FlatSweeps.rate, FlatSweeps.rate)
    assert 0.3 < probability < 0.7
    reset = ([DESKEW_RESET] * BITS, [DUTY_RESET] * BITS)
    sweep = training.Sweeper(FlatSweeps(), np.random.default_rng(3)).strobe(40, *reset)
    assert np.array_equal(sweep["even"][0], sweep["odd"][0])
    assert sweep["even"][0].mean() == pytest.approx(probability, abs=0.03)
    noiseless = training.Sweeper(FlatSweeps()).strobe(40, *reset)
    assert noiseless["even"][0].all() == (probability > 0.5)


# Noise draws

def test_pass_probability_of_an_edge_position():
    # A PRBS7 period has 64 crossings, each an error when jitter moves the sample 8.5 ps early. The half
    # picosecond keeps the sample off the phase grid, where a tie would decide one way.
    from test_model import hand_pulses, trapezoid
    rj = math.hypot(2e-12, 2e-12)
    pulses = hand_pulses(trapezoid)
    decisions = training.PatternDecisions(pulses, rj, -0.2e-9, 1.5e-9)
    q = 0.5 * math.erfc(8.5e-12 / rj / math.sqrt(2))
    expected = (1 - q) ** (64 * 512 / 127)
    inside, _ = training.pass_probability(decisions, np.array([250e-12]), np.array([250e-12]), 0.5, 0.5)
    edge_even, _ = training.pass_probability(decisions, np.array([8.5e-12]), np.array([250e-12]), 0.5, 0.5)
    edge_odd, _ = training.pass_probability(decisions, np.array([250e-12]), np.array([8.5e-12]), 0.5, 0.5)
    assert inside[0] == pytest.approx(1.0, abs=1e-9)
    assert edge_even[0] == pytest.approx(expected, rel=0.02)
    assert edge_odd[0] == pytest.approx(expected, rel=0.02)


def test_neighbours_carry_their_own_shift_of_the_pattern():
    # Slicer-input values summed directly from the bits each line sends: the victim PRBS7 and its neighbours
    # delayed by their shifts. Unequal neighbour pulses catch a swap of the shifts between them.
    from measure.prbs import PERIOD, prbs7
    from test_model import hand_pulses, trapezoid
    t = (np.arange(16000) - 2000) * 1e-12
    first = 0.2 * trapezoid(t - 100e-12)
    second = -0.07 * trapezoid(t + 40e-12)
    pulses = hand_pulses(trapezoid, aggressors=(first, second))
    phases = np.array([120e-12, 300e-12])
    pattern = prbs7(PERIOD).astype(float)
    cursors = np.arange(-4, 8)

    def direct(shifts):
        values = np.zeros((PERIOD, len(phases)))
        for wave, delay in zip((pulses.through, first, second), (0,) + shifts):
            samples = pulses.sample(wave, phases[None, :] + cursors[:, None] * 500e-12)
            for n in range(PERIOD):
                values[n] += pattern[(n - delay - cursors) % PERIOD] @ samples
        return values

    for shifts in ((0, 0), (42, 84), (84, 42)):
        decisions = training.PatternDecisions(pulses, 2e-12, -0.2e-9, 1.5e-9, shifts)
        found = decisions.around(phases)[:, :, decisions.reach].T
        assert np.allclose(found, direct(shifts), atol=1e-5)
    assert not np.allclose(direct((42, 84)), direct((84, 42)), atol=1e-3)
    with pytest.raises(ValueError):
        training.PatternDecisions(pulses, 2e-12, -0.2e-9, 1.5e-9, (42,))


def test_checker_phase_counts_whole_uis():
    from test_model import hand_pulses, trapezoid
    pulses = hand_pulses(trapezoid)
    decisions = training.PatternDecisions(pulses, 2e-12, -0.2e-9, 1.5e-9)
    # A decision 1.25 UI after a bit boundary sees the next bit a quarter UI in
    phases = np.array([0.25, 0.75, 1.25, 2.6]) * 500e-12
    values = decisions.around(phases)
    assert list(decisions.checker_phase(values, phases, np.full(4, 0.5))) == [0, 0, 1, 2]


def test_expected_outcome_is_the_median_code_and_the_likelier_flag(monkeypatch):
    base = training.reset_timing([False] * BITS, 64, error=False)
    base.strobe = 127
    drawn = []
    for strobe, duty, fallback in zip([126] * 6 + [127] * 3 + [124], [8] * 4 + [9] * 5 + [11],
                                      [True] * 7 + [False] * 3):
        drawn.append(training.replace(base, strobe=strobe, duty=[duty] * BITS, fallback=fallback))
    draws = iter(drawn)
    monkeypatch.setattr(training, "timing_rule", lambda sweeper, vref_start: next(draws))

    from test_model import EXAMPLE
    trims = training.calibrate_byte(load(EXAMPLE))
    result = training.Result("long", trims, base, base.phase_flag, 64, False, 64, {}, (0.0, 0.0))
    probability, expected = training.noise_probabilities(result, None, 64, len(drawn), seed=1)
    assert expected.strobe == 126 and expected.duty == [9] * BITS and expected.fallback is True
    assert probability["expect_strobe"] == pytest.approx(0.1)
    assert probability["expect_duty[3]"] == pytest.approx(0.1)
    assert probability["expect_fallback"] == pytest.approx(0.3)
    assert probability["expect_timing_error"] == 0.0
    assert "expect_trim_even[7]" in probability and "expect_phase[0]" in probability


def test_byte_run_ignores_a_window_of_the_next_ui_at_the_top_code():
    # An early bit counted from 86 on phase 1 has its next UI's window open at code 255, on phase 2
    windows = {b: [(86, 169)] for b in range(5)}
    windows[5] = [(60, 140, 1), (190, 255, 2)]
    assert byte_run(windows)[:2] == (86, 169)
    windows[5] = [(60, 140, 1), (160, 255, 2)]
    assert byte_run(windows)[:2] == (86, 169)
    windows[5] = [(60, 255, 1)]
    assert byte_run(windows) is None


def test_even_and_odd_windows_apart_get_their_own_centres():
    # At the offset thresholds the even run is near 86 and the odd run 36 codes later, with no code in common
    geometry = Geometry(half=20.0)
    geometry.skew[3] = 16.0
    geometry.odd_shift[3] = 36.0
    timing = train(geometry)
    assert not timing.dead[3] and not timing.phase_flag[3]
    assert timing.deskew[3] == 48 and not timing.clipped[3]
    assert timing.duty[3] == 15 and timing.duty_clipped[3]


def test_dead_strobe_leaves_the_slicers_at_reset_and_the_dqs_receiver_calibrated():
    params = load(EXAMPLE)
    params.even_offset_mv = np.array([60.0, 0, 0, 0, 0, 0, 0, 0])
    params.odd_offset_mv = np.array([-60.0, 0, 0, 0, 0, 0, 0, 0])
    params.dqs_offset_mv = 9.0
    params.dqs_dead = True
    trims = training.calibrate_byte(params)
    for edge in ("even", "odd"):
        assert [t.code for t in trims[edge]] == [training.TRIM_ZERO] * BITS
        assert [t.flag for t in trims[edge]] == [""] * BITS
    assert trims["even"][0].residual_mv == 60.0
    # 9 mV over 1.5 mV steps: code 16 - 6
    assert trims["dqs"].code == 10 and trims["dqs"].flag == ""
    params.dqs_dead = False
    live = training.calibrate_byte(params)
    assert live["even"][0].code == 8 and live["odd"][0].code == 24
    assert live["dqs"].code == 10
