"""Replay of the logic's own training steps, a second opinion beside the model's rules.

A code passes with the probability that its 64 words hold no error, drawn with the case's seed, and the
outcome is the consensus of the draws. The hand-style cases are checked against answers worked by hand.

    python3 benches/logic/make_cases.py --compare tests/cases/logic/*.txt
    python3 benches/logic/make_cases.py [--out build/replay]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.prbs import prbs7  # noqa: E402

BITS = 8
PERIOD = 127
CACHE = {}
DRAWS = 100
PATTERN = prbs7(PERIOD).astype(float)
WORDS = 64
MINIMUM_RUN = 16
PULSE_STEP_PS = 4.0


# Case description

def synthetic(name, seed, channel="long"):
    """Hand-style byte: linear 6.5 ps tables and a pulse symmetric about the middle of its UI.

    Both neighbouring cursors carry a quarter of the main one, which closes the eye to about 62 codes at the
    mid-level while keeping its centre at 250 ps at every threshold.
    """
    ui = 500.0
    sigma = 100.0
    echo = 0.25
    t = np.arange(-1500.0, 2000.0 + PULSE_STEP_PS / 2, PULSE_STEP_PS)
    taps = 0.05 + np.arange(128) * 0.4 / 127
    gain = 2.0
    height = 2 * gain * taps[32] / (1 + 2 * echo)
    bit = lambda t: ndtr(t / sigma) - ndtr((t - ui) / sigma)  # noqa: E731
    pulse = height * (bit(t) + echo * (bit(t - ui) + bit(t + ui)))
    codes = np.arange(256)
    return {
        "case": name, "channel": channel, "seed": seed, "ui_ps": ui, "gain": gain, "vref_taps_v": taps,
        "offset_even_mv": np.zeros(BITS), "offset_odd_mv": np.zeros(BITS), "slicer_trim_step_mv": 7.5,
        "slicer_noise_mv": 1.0, "stuck_even": [-1] * BITS, "stuck_odd": [-1] * BITS, "dqs_offset_mv": 0.0,
        "dqs_trim_step_mv": 1.5, "dqs_noise_mv": 1.0, "dqs_dead": 0,
        "dqs_shift_even_ps": np.zeros(32), "dqs_shift_odd_ps": np.zeros(32),
        "strobe_even_ps": 400 + 6.5 * codes, "strobe_odd_ps": 400 + 6.5 * codes,
        "deskew_even_ps": (np.arange(64) - 32) * 6.5, "deskew_odd_ps": (np.arange(64) - 32) * 6.5,
        "duty_step_ps": 6.5, "dq_delay_ps": 100.0, "skew_ps": np.zeros(BITS), "duty_error_ps": np.zeros(BITS),
        "dead": [0] * BITS, "rj_ps": 2.83, "pulse_t0_ps": t[0], "pulse_step_ps": PULSE_STEP_PS, "pulse_v": pulse,
    }


def from_model(name, seed, params_path, channel, delay_scale=1.0):
    """Byte on the model's pulse and delay tables; delay_scale stretches the tables for a slow or fast byte."""
    from model import params as model_params
    from model import pulse as model_pulse

    params = model_params.load(params_path)
    pulses = model_pulse.build(params, channel)
    combined = pulses.through + pulses.aggressors[0] + pulses.aggressors[1]
    dt_ps = pulses.dt * 1e12
    time_ps = (np.arange(len(combined)) - pulses.origin) * dt_ps
    keep = (time_ps >= -1500) & (time_ps <= 12000)
    t = np.arange(-1500.0, 12000.0, PULSE_STEP_PS)
    pulse = np.interp(t, time_ps[keep], combined[keep])

    codes = np.arange(256)
    deskew = np.arange(64)
    base = float(params.strobe_ps(0, "even"))
    stretch = lambda table: base + (np.asarray(table, dtype=float) - base) * delay_scale  # noqa: E731
    case = synthetic(name, seed, channel)
    shifts = []
    for trim in range(32):
        threshold = (params.dqs_offset_mv + (trim - 16) * params.dqs_trim_step_mv) * 1e-3
        shifts.append(np.array(pulses.strobe_shift(threshold)) * 1e12)
    shifts = np.array(shifts)
    case.update({
        "gain": pulses.gain, "vref_taps_v": params.vref_taps_v,
        "slicer_trim_step_mv": params.slicer_trim_step_mv, "slicer_noise_mv": params.slicer_noise_mv,
        "dqs_trim_step_mv": params.dqs_trim_step_mv, "dqs_noise_mv": params.dqs_noise_mv,
        "dqs_shift_even_ps": shifts[:, 0], "dqs_shift_odd_ps": shifts[:, 1],
        "strobe_even_ps": stretch(params.strobe_ps(codes, "even")),
        "strobe_odd_ps": stretch(params.strobe_ps(codes, "odd")),
        "deskew_even_ps": (params.deskew_ps(deskew, "even") - params.deskew_ps(32, "even")) * delay_scale,
        "deskew_odd_ps": (params.deskew_ps(deskew, "odd") - params.deskew_ps(32, "odd")) * delay_scale,
        "duty_step_ps": params.duty_step_ps * delay_scale,
        "dq_delay_ps": params.dq_delay_ps, "rj_ps": params.rj_ps,
        "pulse_t0_ps": t[0], "pulse_step_ps": PULSE_STEP_PS, "pulse_v": pulse,
    })
    return case


# Noise-free replay of the rules

class Tracker:
    """Passing runs with gaps of two codes bridged; keeps the earliest, longest or nearest valid run. A run that
    misses the codes of bound, or with end_voids one on an end of the sweep, is not valid."""

    def __init__(self, mode, minimum, reference=0, bound=(0, 255), end_voids=False):
        self.mode, self.minimum, self.reference = mode, minimum, reference
        self.bound, self.end_voids = bound, end_voids
        self.in_run = False
        self.touched = False
        self.gap = 0
        self.start = self.last_pass = 0
        self.found = False
        self.first = self.final = 0
        self.at_end = False
        self.distance = 0

    def low_now(self, code, passed):
        return passed and (self.start == 0 if self.in_run else code == 0)

    def reaches_end(self, passed):
        return passed or (self.in_run and self.gap != 2)

    def step(self, code, passed, last, touch=False):
        """Takes one code; returns (closing, taking) for the run that closes at it."""
        if not (self.in_run or passed):
            return False, False
        closing = last or (not passed and self.gap == 2)
        if closing:
            start = self.start if self.in_run else code
            end = code if passed else self.last_pass
            touched = self.touched or touch
            length = end - start + 1
            reference = self.reference
            if reference < 2 * start:
                distance = 2 * start - reference
            elif reference > 2 * end:
                distance = reference - 2 * end
            else:
                distance = 0
            if self.mode == "earliest":
                better = not self.found
            elif self.mode == "longest":
                better = not self.found or length > self.final - self.first + 1
            else:
                better = not self.found or distance < self.distance
            at_end = start == 0 or (last and self.reaches_end(passed))
            if (touched or length < self.minimum or start > self.bound[1] or end < self.bound[0]
                    or (self.end_voids and at_end)):
                better = False
            if better:
                self.found, self.first, self.final = True, start, end
                self.at_end = at_end
                self.distance = distance
            self.in_run, self.touched, self.gap = False, False, 0
            return True, better
        if passed:
            if not self.in_run:
                self.start, self.touched = code, touch
            else:
                self.touched = self.touched or touch
            self.in_run, self.last_pass, self.gap = True, code, 0
        else:
            self.gap += 1
        return False, False


class Byte:
    """Pass maps of a byte at given codes, from the case's pulse, tables, offsets and noise."""

    def __init__(self, case, trims_even, trims_odd, trim_dqs, rng=None):
        self.case = case
        self.rng = rng
        self.ui = case["ui_ps"]
        self.t = case["pulse_t0_ps"] + case["pulse_step_ps"] * np.arange(len(case["pulse_v"]))
        self.p = np.asarray(case["pulse_v"], dtype=float)
        self.cursors = np.arange(int(np.floor((self.t[0] - 3000) / self.ui)) - 2,
                                 int(np.ceil((self.t[-1] + 500) / self.ui)) + 3)
        index = (np.arange(PERIOD)[:, None] - self.cursors[None, :]) % PERIOD
        self.matrix = PATTERN[index]
        self.trims = (np.asarray(trims_even), np.asarray(trims_odd))
        self.trim_dqs = trim_dqs

    def pulse(self, t):
        return np.interp(t, self.t, self.p, left=0.0, right=0.0)

    def phase(self, bit, edge, strobe, deskew, duty):
        c = self.case
        name = "odd" if edge else "even"
        phi = (np.asarray(c[f"strobe_{name}_ps"])[strobe] + np.asarray(c[f"deskew_{name}_ps"])[deskew]
               + np.asarray(c[f"dqs_shift_{name}_ps"])[self.trim_dqs] - c["dq_delay_ps"] - c["skew_ps"][bit])
        if edge:
            phi = phi + (np.asarray(duty) - 8) * c["duty_step_ps"] + c["duty_error_ps"][bit]
        return phi

    def slicer(self, bit, edge, phi, vref):
        """Pass and checker phase for each phase in phi at vref. Without a random generator a code passes
        where the expected error count is under ln 2; with one, it passes with probability exp(-errors)."""
        phi = np.atleast_1d(np.asarray(phi, dtype=float))
        trim = self.trims[edge][bit]
        key = (id(self.case), bit, edge, vref, trim, self.trim_dqs, phi.tobytes())
        if key not in CACHE:
            CACHE[key] = self.expected_errors(bit, edge, phi, vref)
        errors, main = CACHE[key]
        if self.rng is None:
            return errors < math.log(2), main
        return self.rng.random(len(errors)) < np.exp(-errors), main

    def expected_errors(self, bit, edge, phi, vref):
        c = self.case
        stuck = (c["stuck_odd"] if edge else c["stuck_even"])[bit]
        times = phi[:, None] + self.cursors[None, :] * self.ui
        main = -self.cursors[np.argmax(self.pulse(times), axis=1)]
        if stuck >= 0 or c["dead"][bit]:
            return np.full(len(phi), np.inf), main
        levels = self.pulse(times) @ self.matrix.T
        slopes = ((self.pulse(times + 0.5) - self.pulse(times - 0.5)) @ self.matrix.T)
        offset = (c["offset_odd_mv"] if edge else c["offset_even_mv"])[bit]
        trim = self.trims[edge][bit]
        threshold = c["gain"] * c["vref_taps_v"][vref] + (offset + (trim - 16) * c["slicer_trim_step_mv"]) * 1e-3
        wanted = PATTERN[(np.arange(PERIOD)[None, :] + main[:, None]) % PERIOD]
        sigma = np.sqrt((c["slicer_noise_mv"] * 1e-3) ** 2 + (slopes * c["rj_ps"]) ** 2)
        margin = np.where(wanted > 0, levels - threshold, threshold - levels)
        errors = WORDS * 8 / PERIOD * ndtr(-margin / sigma).sum(axis=1)
        return errors, main

    def error_rates(self, bit, phi_even, phi_odd, vrefs):
        """Error rate of the bit (both slicers) at each phase pair and vref, against its own main cursor."""
        c = self.case
        rates = []
        mains = []
        for edge, phi in ((0, phi_even), (1, phi_odd)):
            times = np.asarray(phi, dtype=float)[:, None] + self.cursors[None, :] * self.ui
            main = -self.cursors[np.argmax(self.pulse(times), axis=1)]
            levels = self.pulse(times) @ self.matrix.T
            slopes = (self.pulse(times + 0.5) - self.pulse(times - 0.5)) @ self.matrix.T
            offset = (c["offset_odd_mv"] if edge else c["offset_even_mv"])[bit]
            trim = self.trims[edge][bit]
            wanted = PATTERN[(np.arange(PERIOD)[None, :] + main[:, None]) % PERIOD]
            sigma = np.sqrt((c["slicer_noise_mv"] * 1e-3) ** 2 + (slopes * c["rj_ps"]) ** 2)
            thresholds = (c["gain"] * np.asarray(c["vref_taps_v"])[vrefs]
                          + (offset + (trim - 16) * c["slicer_trim_step_mv"]) * 1e-3)
            margin = np.where(wanted[:, :, None] > 0, levels[:, :, None] - thresholds,
                              thresholds - levels[:, :, None])
            rates.append(ndtr(-margin / sigma[:, :, None]).mean(axis=1))
            mains.append(main)
        rate = (rates[0] + rates[1]) / 2
        rate[mains[0] != mains[1]] = 0.5
        return rate

    def measure(self, strobe, vref, deskew, duty):
        """Even and odd pass and the phase of every bit at one set of codes (strobe may be an array)."""
        strobe = np.atleast_1d(strobe)
        even = np.zeros((BITS, len(strobe)), dtype=bool)
        odd = np.zeros_like(even)
        phase = np.zeros((BITS, len(strobe)), dtype=int)
        for b in range(BITS):
            even[b], phase_even = self.slicer(b, 0, self.phase(b, 0, strobe, deskew[b], duty[b]), vref)
            odd[b], phase_odd = self.slicer(b, 1, self.phase(b, 1, strobe, deskew[b], duty[b]), vref)
            phase[b] = phase_even
            odd[b] &= phase_odd == phase_even
        return even, odd, phase


def counted(bit_pass, phase):
    """Bits that pass on a checker phase that at least five passing bits share."""
    return np.array([bool(bit_pass[i]) and sum(bool(bit_pass[j]) and phase[j] == phase[i] for j in range(BITS)) >= 5
                     for i in range(BITS)])


def calibrate(offset_mv, step_mv, noise_mv, stuck=-1, rng=None):
    """Ascending trim sweep on the expected counts of ones in 64 decisions, or drawn counts with rng."""
    def ones(trim):
        if stuck >= 0:
            return 64 * stuck
        threshold = offset_mv + (trim - 16) * step_mv
        chance = float(ndtr(-threshold / noise_mv)) if noise_mv > 0 else float(threshold < 0)
        return int(rng.binomial(64, chance)) if rng is not None else round(64 * chance)

    previous = None
    for trim in range(32):
        count = ones(trim)
        if count < 32:
            if trim == 0:
                return 0, 1
            if abs(previous - 32) < abs(count - 32):
                return trim - 1, 0
            return trim, 0
        if trim == 31:
            return 31, 2
        previous = count
    raise AssertionError


def replay(case, vref_start, threshold_offset=2, rng=None):
    c = case
    out = {"timeout": 0, "timing_error": 0, "fallback": 0, "vref_error": 0}
    trims = {}
    for edge in ("even", "odd"):
        codes, flags = zip(*(calibrate(c[f"offset_{edge}_mv"][b], c["slicer_trim_step_mv"], c["slicer_noise_mv"],
                                       c[f"stuck_{edge}"][b], rng) for b in range(BITS)))
        trims[edge], trims[edge + "_flag"] = list(codes), list(flags)
    out["trim_dqs"], out["trim_dqs_flag"] = calibrate(c["dqs_offset_mv"], c["dqs_trim_step_mv"], c["dqs_noise_mv"],
                                                      rng=rng)
    reset = {"strobe": 0, "vref": vref_start, "deskew": [32] * BITS, "duty": [8] * BITS}
    zeros = [0] * BITS
    out.update({"trim_even": trims["even"], "trim_odd": trims["odd"], "trim_even_flag": trims["even_flag"],
                "trim_odd_flag": trims["odd_flag"], "dead": zeros, "clipped": zeros, "edge": zeros,
                "phase": zeros, "duty_clipped": zeros, **reset})
    if c["dqs_dead"]:
        out.update({"trim_even": [16] * BITS, "trim_odd": [16] * BITS, "trim_even_flag": zeros,
                    "trim_odd_flag": zeros, "timeout": 1})
        return out

    byte = Byte(c, trims["even"], trims["odd"], out["trim_dqs"], rng)
    strobes = np.arange(256)
    mid = [32] * BITS
    eight = [8] * BITS

    def strobe_maps(thresholds, deskew=mid, duty=eight):
        """Pass maps at every strobe code where a slicer passes at each threshold, and the bits that the byte
        counts at each code, on the phases of the last threshold."""
        even = np.ones((BITS, 256), dtype=bool)
        odd = np.ones_like(even)
        for vref in thresholds:
            e, o, p = byte.measure(strobes, vref, deskew, duty)
            even &= e
            odd &= o
        bits = even & odd
        count = np.array([counted(bits[:, k], p[:, k]) for k in strobes]).T
        return even, odd, bits, count

    def byte_sweep(thresholds, bound=(0, 255)):
        _, _, bits, count = strobe_maps(thresholds)
        tracker = Tracker("earliest", MINIMUM_RUN, bound=bound, end_voids=True)
        windows = [Tracker("earliest", MINIMUM_RUN) for _ in range(BITS)]
        open_at_end = [False] * BITS
        open_start = [0] * BITS
        open_counted = [False] * BITS
        window_counted = [False] * BITS
        run_bits = np.zeros(BITS, dtype=bool)
        found_bits = np.zeros(BITS, dtype=bool)
        for code in strobes:
            last = code == 255
            passed = count[:, code].any()
            touch = any(count[b, code] and w.low_now(code, bits[b, code]) for b, w in enumerate(windows))
            # A window that the byte never counted before its run was taken is on another phase
            here = count[:, code] if passed and not tracker.found else np.zeros(BITS, dtype=bool)
            if last:
                for b, w in enumerate(windows):
                    open_at_end[b] = w.reaches_end(bits[b, code])
                    open_start[b] = w.start if w.in_run else code
                    open_counted[b] = (w.in_run and window_counted[b]) or bool(here[b])
            closing, taking = tracker.step(code, passed, last, touch)
            if taking:
                found_bits = run_bits | count[:, code]
            run_bits = np.zeros(BITS, dtype=bool) if closing else run_bits | count[:, code]
            for b, w in enumerate(windows):
                if bits[b, code]:
                    window_counted[b] = (w.in_run and window_counted[b]) or bool(here[b])
                w.step(code, bits[b, code], last)
        valid = tracker.found and not any(found_bits[b] and open_at_end[b] and open_counted[b]
                                          and open_start[b] <= tracker.final for b in range(BITS))
        return valid, tracker.first, tracker.final, bits.any(axis=1)

    def vref_sweep(strobe, deskew=mid, duty=eight, required=None):
        """Longest vref run where five bits pass on one phase, or where every required bit passes."""
        tracker = Tracker("longest", 1)
        for vref in range(128):
            e, o, p = byte.measure([strobe], vref, deskew, duty)
            bits = (e & o)[:, 0]
            passed = counted(bits, p[:, 0]).any() if required is None else all(bits[required])
            tracker.step(vref, passed, vref == 127)
        return tracker.found, tracker.first, tracker.final

    # Centring
    valid, first, final, ever = byte_sweep([vref_start])
    dead = [int(not e) for e in ever]
    live = [not d for d in dead]
    out["dead"] = dead
    if not valid:
        out["timing_error"] = 1
        return out
    centre = (first + final) // 2
    plain = (first, final)
    found, vfirst, vfinal = vref_sweep(centre)
    offset = 0
    vref_centre = vref_start
    if not found:
        out["vref_error"] = out["fallback"] = 1
    else:
        vref_centre = (vfirst + vfinal) // 2
        offset = threshold_offset
        growing, good = True, None
        while True:
            valid, first, final, _ = byte_sweep([min(vref_centre + offset, 127), max(vref_centre - offset, 0)],
                                                plain)
            if valid:
                good = (first, final, offset)
                if growing and vref_centre + offset + 2 <= 127 and vref_centre >= offset + 2:
                    offset += 2
                    continue
                if growing and vref_centre + offset + 1 <= 127 and vref_centre >= offset + 1:
                    offset += 1
                    growing = False
                    continue
                centre = (first + final) // 2
                break
            if growing and good and offset - 1 > good[2]:
                offset -= 1
                growing = False
                continue
            if good:
                offset = good[2]
                centre = (good[0] + good[1]) // 2
            else:
                offset = 0
                out["fallback"] = 1
            break
    thresholds = [min(vref_centre + offset, 127), max(vref_centre - offset, 0)] if offset else [vref_centre]

    # Deskew and duty
    def bit_runs(pass_map, references):
        runs = []
        for b in range(BITS):
            tracker = Tracker("nearest", 1, references[b])
            for code in strobes:
                tracker.step(code, pass_map[b, code], code == 255)
            runs.append(tracker)
        return runs

    even, _, _, _ = strobe_maps(thresholds)
    even_runs = bit_runs(even, [2 * centre] * BITS)
    centre_even = [r.first + r.final for r in even_runs]
    _, odd, _, _ = strobe_maps(thresholds)
    odd_runs = bit_runs(odd, centre_even)
    deskew, duty = list(mid), list(eight)
    clipped, duty_clipped, edge = [0] * BITS, [0] * BITS, [0] * BITS
    predicted = [2 * centre] * BITS
    half = lambda twice: (twice + 1) >> 1  # noqa: E731
    for b in range(BITS):
        edge[b] = int(live[b] and even_runs[b].found and even_runs[b].at_end)
        if live[b] and even_runs[b].found and odd_runs[b].found:
            want_deskew = 32 + half(centre_even[b] - 2 * centre)
            want_duty = 8 + half(odd_runs[b].first + odd_runs[b].final - centre_even[b])
            deskew[b] = min(max(want_deskew, 0), 63)
            duty[b] = min(max(want_duty, 0), 15)
            clipped[b] = int(want_deskew != deskew[b])
            duty_clipped[b] = int(want_duty != duty[b])
            predicted[b] = min(max(centre_even[b] + 64 - 2 * deskew[b], 0), 510)
            edge[b] = int(edge[b] or odd_runs[b].at_end)
    even, odd, _, _ = strobe_maps(thresholds, deskew, duty)
    check_even = bit_runs(even, predicted)
    check_odd = bit_runs(odd, predicted)
    for b in range(BITS):
        if live[b] and check_even[b].found and check_odd[b].found:
            want = duty[b] + half(check_odd[b].first + check_odd[b].final - check_even[b].first - check_even[b].final)
            duty[b] = min(max(want, 0), 15)
            duty_clipped[b] = int(duty_clipped[b] or want != duty[b])

    # Phase check at the byte centre
    e, o, p = byte.measure([centre], vref_centre, deskew, duty)
    locked = [live[b] for b in range(BITS)]
    phase_values = [p[b, 0] for b in range(BITS)]
    byte_phase = None
    for i in range(BITS):
        if locked[i] and sum(locked[j] and phase_values[j] == phase_values[i] for j in range(BITS)) >= 5:
            byte_phase = phase_values[i]
    phase_flag = [int(live[b] and (byte_phase is None or phase_values[b] != byte_phase)) for b in range(BITS)]

    # Vref at the trained timing
    required = [live[b] and not phase_flag[b] for b in range(BITS)]
    found, vfirst, vfinal = vref_sweep(centre, deskew, duty, required)
    if found:
        vref = (vfirst + vfinal) // 2
    else:
        vref = vref_centre
        out["vref_error"] = 1
    out.update({"offset_used": offset, "vref_centre": vref_centre})
    out.update({"strobe": centre, "vref": vref, "deskew": deskew, "duty": duty, "clipped": clipped,
                "duty_clipped": duty_clipped, "edge": edge, "phase": phase_flag})
    return out


def scan_map(case, expected, bit):
    """Eye-scan expectation of one bit: 0 below 1e-6, 1 above 1e-2, -1 between.

    The scan runs at the logic's trained codes, which may each lie one step from the expected ones, so a point
    is decisive only when it is in the same class at every such set of strobe, duty and trim codes.
    """
    def near(code, count):
        return [code + k for k in (-1, 0, 1) if 0 <= code + k < count]

    deskew = np.arange(64)
    trims = [near(expected[key][bit], 32) for key in ("trim_even", "trim_odd")]
    low = np.full((64, 128), np.inf)
    high = np.full((64, 128), -np.inf)
    for strobe in near(expected["strobe"], 256):
        for duty in near(expected["duty"][bit], 16):
            for trim_even in trims[0]:
                for trim_odd in trims[1]:
                    for trim_dqs in near(expected["trim_dqs"], 32):
                        codes_even = np.array(expected["trim_even"])
                        codes_odd = np.array(expected["trim_odd"])
                        codes_even[bit], codes_odd[bit] = trim_even, trim_odd
                        byte = Byte(case, codes_even, codes_odd, trim_dqs)
                        rate = byte.error_rates(bit, byte.phase(bit, 0, strobe, deskew, duty),
                                                byte.phase(bit, 1, strobe, deskew, duty), np.arange(128))
                        low, high = np.minimum(low, rate), np.maximum(high, rate)
    return np.where(high < 1e-6, 0, np.where(low > 1e-2, 1, -1))


def differs(name, got, expected):
    """Outcomes that the bench would count: a code more than one step off, a flag that differs. Deskew is
    compared as strobe + deskew, the bit's own sampling position, because it is set against the byte
    centre, which may itself be one step off."""
    found = []
    for key in CODES + FLAGS:
        values, wanted = np.atleast_1d(got[key]), np.atleast_1d(expected[key])
        for i, (value, want) in enumerate(zip(values, wanted)):
            if key == "deskew" and 0 < want < 63 and 0 < value < 63:
                value, want = value + got["strobe"], want + expected["strobe"]
            wrong = abs(int(value) - int(want)) > 1 if key in CODES else value != want
            if wrong:
                found.append(f"{key}[{i}]" if len(wanted) > 1 else key)
    return found


def consensus(case, start, draws=DRAWS):
    """Expected outcome over seeded noisy replays: the median of each code and the commonest value of each flag.

    The noise-free replay alone sits at one side of codes whose run edges have unequal slopes, so the
    noisy replays decide. An outcome that any draw moves away from the consensus is listed as marginal,
    which stands in for the 1 % rule.
    """
    rng = np.random.default_rng(case["seed"])
    runs = [replay(case, start, rng=rng) for _ in range(draws)]
    expected = dict(runs[0])
    for key in CODES:
        values = np.array([np.atleast_1d(r[key]) for r in runs])
        middle = np.floor(np.median(values, axis=0) + 0.5).astype(int)
        expected[key] = middle if np.ndim(runs[0][key]) else int(middle[0])
    for key in FLAGS:
        values = np.array([np.atleast_1d(r[key]) for r in runs])
        majority = np.array([np.bincount(column).argmax() for column in values.T])
        expected[key] = majority if np.ndim(runs[0][key]) else int(majority[0])
    moved = set()
    for r in runs:
        moved.update(differs(case["case"], r, expected))
    return expected, sorted(moved)


def vref_start(case):
    one_level = np.sum(case["pulse_v"]) * case["pulse_step_ps"] / case["ui_ps"]
    return int(np.argmin(np.abs(np.asarray(case["vref_taps_v"]) - one_level / 2 / case["gain"])))


# Files

def fmt(value):
    if isinstance(value, (str, int, np.integer)):
        return str(value)
    return f"{float(value):.6g}"


def write(case, expected, folder, note, marginal=()):
    names = ["case", "channel", "seed", "ui_ps", "gain", "vref_taps_v", "offset_even_mv", "offset_odd_mv",
             "slicer_trim_step_mv", "slicer_noise_mv", "stuck_even", "stuck_odd", "dqs_offset_mv",
             "dqs_trim_step_mv", "dqs_noise_mv", "dqs_dead", "dqs_shift_even_ps", "dqs_shift_odd_ps",
             "strobe_even_ps", "strobe_odd_ps", "deskew_even_ps", "deskew_odd_ps", "duty_step_ps", "dq_delay_ps",
             "skew_ps", "duty_error_ps", "dead", "rj_ps", "pulse_t0_ps", "pulse_step_ps", "pulse_v"]
    lines = [f"# Generated by benches/logic/make_cases.py. {note}"]
    for name in names:
        values = np.atleast_1d(case[name]) if not isinstance(case[name], str) else [case[name]]
        lines.append(name + " " + " ".join(fmt(v) for v in values))
    lines.append("# Expected outcome")
    for name in ["trim_even", "trim_odd", "trim_even_flag", "trim_odd_flag", "trim_dqs", "trim_dqs_flag", "strobe",
                 "vref", "deskew", "duty", "dead", "clipped", "edge", "phase", "duty_clipped", "timing_error",
                 "fallback", "vref_error", "timeout"]:
        values = np.atleast_1d(expected[name])
        lines.append(f"expect_{name} " + " ".join(fmt(int(v)) for v in values))
    lines.append("marginal" + "".join(" " + m for m in marginal))
    if "scan" in expected:
        lines.append(f"expect_scan_bit {expected['scan_bit']}")
        lines.append("expect_scan " + " ".join(str(int(v)) for v in expected["scan"].ravel()))
    path = folder / f"{case['case']}.case"
    path.write_text("\n".join(lines) + "\n")
    return path


CODES = ("strobe", "vref", "deskew", "duty", "trim_even", "trim_odd", "trim_dqs")
FLAGS = ("trim_even_flag", "trim_odd_flag", "trim_dqs_flag", "dead", "clipped", "edge", "phase", "duty_clipped",
         "timing_error", "fallback", "vref_error", "timeout")


def hand_check(name, expected, **values):
    """Codes within one step of the hand-worked answer, flags exact."""
    for key, value in values.items():
        got = np.atleast_1d(expected[key])
        want = np.atleast_1d(value)
        tolerance = 1 if key in CODES else 0
        if len(got) != len(want) or np.any(np.abs(got - want) > tolerance):
            raise SystemExit(f"{name}: replay gives {key} = {got}, worked by hand {value}")


def cases():
    """Case list: (case, note, hand-worked values)."""
    params = ROOT / "tests/cases/params_tt_example.toml"
    made = []

    # Healthy byte on the hand-style pulse: strobe 69 (phase 250 ps at 400 + 6.5 c - 100 = 750 ps), vref tap 32
    c = synthetic("healthy_hand", 11)
    made.append((c, "Hand-style byte with linear tables.", {"strobe": 69, "deskew": [32] * BITS}))

    # Calibration at +-40 mV with 7.5 mV steps: +40 mV stops at code 11 (residual +2.5 mV), -40 mV at code 22
    c = synthetic("calibration_40mv", 12)
    c["offset_even_mv"] = np.array([40, -40, 40, -40, 0, 0, 0, 0], dtype=float)
    c["offset_odd_mv"] = np.array([-40, 40, 0, 0, 40, -40, 0, 0], dtype=float)
    c["dqs_offset_mv"] = 6.0
    made.append((c, "Offsets of +-40 mV, answers worked by hand.",
                 {"trim_even": [11, 22, 11, 22, 16, 16, 16, 16], "trim_odd": [22, 11, 16, 16, 11, 22, 16, 16],
                  "trim_dqs": 12}))

    # Offsets beyond the trim range: +130 mV is still above zero at code 0, -130 mV still below at code 31
    c = synthetic("offset_beyond_range", 13)
    c["offset_even_mv"] = np.array([130, -130, 0, 0, 0, 0, 0, 0], dtype=float)
    c["offset_odd_mv"] = np.array([0, 0, -130, 130, 0, 0, 0, 0], dtype=float)
    made.append((c, "Offsets beyond the trim range of both signs.",
                 {"trim_even": [0, 31, 16, 16, 16, 16, 16, 16], "trim_even_flag": [1, 2, 0, 0, 0, 0, 0, 0],
                  "trim_odd": [16, 16, 31, 0, 16, 16, 16, 16], "trim_odd_flag": [0, 0, 2, 1, 0, 0, 0, 0]}))

    # Stuck slicers: calibration cannot succeed and the bits fail every strobe code
    c = synthetic("stuck_slicer", 14)
    c["stuck_even"] = [1, -1, -1, -1, -1, -1, -1, -1]
    c["stuck_odd"] = [-1, -1, -1, 0, -1, -1, -1, -1]
    made.append((c, "Even slicer of bit 0 stuck at 1, odd slicer of bit 3 stuck at 0.",
                 {"trim_even_flag": [2, 0, 0, 0, 0, 0, 0, 0], "trim_odd_flag": [0, 0, 0, 1, 0, 0, 0, 0],
                  "dead": [1, 0, 0, 1, 0, 0, 0, 0]}))

    # Dead DQ: bit 5 held low fails every code
    c = synthetic("dead_dq", 15)
    c["dead"] = [0, 0, 0, 0, 0, 1, 0, 0]
    made.append((c, "DQ of bit 5 held low.", {"dead": [0, 0, 0, 0, 0, 1, 0, 0], "strobe": 69}))

    # Dead DQS: the first burst never toggles rxclk, so the sequence ends in a time-out with reset codes
    c = synthetic("dead_dqs", 16)
    c["dqs_dead"] = 1
    made.append((c, "Strobe never toggles.", {"timeout": 1, "strobe": 0, "trim_even": [16] * BITS}))

    # Skews beyond the deskew range (+-208 ps): +-230 ps clip at 63 and 0
    c = synthetic("skew_beyond_range", 17)
    c["skew_ps"] = np.array([230, -230, 0, 0, 0, 0, 0, 0], dtype=float)
    made.append((c, "Skews of +-230 ps on bits 0 and 1.", {"clipped": [1, 1, 0, 0, 0, 0, 0, 0],
                                                            "deskew": [63, 0, 32, 32, 32, 32, 32, 32]}))

    # Duty error beyond the trim range: +80 ps on the odd instant wants duty 8 - 12.3
    c = synthetic("duty_beyond_range", 18)
    c["duty_error_ps"] = np.array([0, 0, 80, 0, 0, 0, 0, 0], dtype=float)
    made.append((c, "Odd sampling instant of bit 2 80 ps late.",
                 {"duty_clipped": [0, 0, 1, 0, 0, 0, 0, 0], "duty": [8, 8, 0, 8, 8, 8, 8, 8]}))

    # Late bit with a duty error: Ce is S + 29, and the odd run nearest Ce is 4 codes earlier, not the one
    # a UI away near S - 48
    c = synthetic("late_bit_duty", 26)
    c["skew_ps"] = np.array([0, 0, 0, 0, 190, 0, 0, 0], dtype=float)
    c["duty_error_ps"] = np.array([0, 0, 0, 0, 25, 0, 0, 0], dtype=float)
    made.append((c, "Bit 4 skewed by +190 ps with a 25 ps duty error.",
                 {"deskew": [32, 32, 32, 32, 61, 32, 32, 32], "duty": [8, 8, 8, 8, 4, 8, 8, 8]}))

    # Bit a UI off: +300 ps aliases to the window 200 ps early, deskew about 1, phase flagged
    c = synthetic("bit_one_ui_off", 19)
    c["skew_ps"] = np.array([0, 0, 0, 0, 0, 0, 0, 300], dtype=float)
    made.append((c, "Bit 7 skewed by +300 ps.", {"phase": [0, 0, 0, 0, 0, 0, 0, 1]}))

    # Eye scan of bit 2 on the healthy hand-style byte
    c = synthetic("eye_scan_hand", 20)
    made.append((c, "Healthy hand-style byte with the eye scan of bit 2.", {"strobe": 69}))

    # Seeded random bytes on the hand-style pulse
    for k, seed in enumerate((101, 202)):
        c = synthetic(f"random_hand_{k}", seed)
        rng = np.random.default_rng(seed)
        c["skew_ps"] = rng.uniform(-90, 90, BITS).round(1)
        c["duty_error_ps"] = rng.uniform(-25, 25, BITS).round(1)
        c["offset_even_mv"] = rng.uniform(-60, 60, BITS).round(1)
        c["offset_odd_mv"] = rng.uniform(-60, 60, BITS).round(1)
        c["dqs_offset_mv"] = round(float(rng.uniform(-15, 15)), 1)
        made.append((c, f"Random skews, duty errors and offsets from seed {seed}.", {}))

    # Model pulse and tables: both channels at the tt example, and the long channel with slow and fast tables
    made.append((from_model("model_long_tt", 21, params, "long"),
                 "Model pulse and tables, tt example, long channel.", {}))
    made.append((from_model("model_short_tt", 22, params, "short"),
                 "Model pulse and tables, tt example, short channel.", {}))
    # The example's coarse unit is 40 ps; ss and ff units are about 66 and 34 ps
    made.append((from_model("model_long_slow", 23, params, "long", delay_scale=66 / 40),
                 "Model pulse, example tables stretched by 66/40 for a slow byte, long channel.", {}))
    made.append((from_model("model_short_fast", 24, params, "short", delay_scale=34 / 40),
                 "Model pulse, example tables shrunk by 34/40 for a fast byte, short channel.", {}))
    c = from_model("model_long_random", 25, params, "long")
    rng = np.random.default_rng(25)
    c["skew_ps"] = rng.uniform(-60, 60, BITS).round(1)
    c["offset_even_mv"] = rng.uniform(-40, 40, BITS).round(1)
    c["offset_odd_mv"] = rng.uniform(-40, 40, BITS).round(1)
    made.append((c, "Model pulse, random skews and offsets from seed 25, long channel.", {}))
    return made


def compare(paths, draws):
    """Replays each of the model's case files and prints every outcome where the replay and the model differ.
    Returns the number of cases that could not be read."""
    from model.cases import CaseError, read_case

    unread = 0
    for path in paths:
        try:
            values = read_case(path)
        except CaseError as error:
            print(f"replay {Path(path).stem}: unreadable ({error})")
            unread += 1
            continue
        case = {name: np.asarray(value) if isinstance(value, list) else value
                for name, value in values.items() if not name.startswith("expect_") and name != "marginal"}
        expected, _ = consensus(case, vref_start(case), draws)
        model = {key: values[f"expect_{key}"] for key in CODES + FLAGS}
        found = differs(case["case"], expected, model)
        if found:
            notes = []
            for name in found:
                key, _, index = name.partition("[")
                position = int(index[:-1]) if index else 0
                ours = np.atleast_1d(expected[key])[position]
                theirs = np.atleast_1d(model[key])[position]
                notes.append(f"{name}={int(ours)}/{int(theirs)}")
            print(f"replay {case['case']}: differs from the model (replay/model) {' '.join(notes)}")
        else:
            print(f"replay {case['case']}: agrees with the model")
        CACHE.clear()
    return unread


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/replay"))
    parser.add_argument("--only", help="one case name")
    parser.add_argument("--draws", type=int, default=DRAWS, help="noisy replays that find marginal outcomes")
    parser.add_argument("--compare", nargs="+", metavar="CASEFILE",
                        help="the model's case files to replay, printing where the two differ")
    args = parser.parse_args(argv)
    if args.compare:
        return 1 if compare(args.compare, args.draws) else 0
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for case, note, hand in cases():
        if args.only and case["case"] != args.only:
            continue
        start = vref_start(case)
        expected, moved = consensus(case, start, args.draws)
        hand_check(case["case"], expected, **hand)
        if case["case"].startswith("eye_scan"):
            expected["scan_bit"] = 2
            expected["scan"] = scan_map(case, expected, 2)
        path = write(case, expected, folder, note, moved)
        CACHE.clear()
        print(f"{path.name}: strobe {expected['strobe']} vref {expected['vref']} "
              f"deskew {[int(d) for d in expected['deskew']]} duty {[int(d) for d in expected['duty']]} "
              f"timing_error {expected['timing_error']} fallback {expected['fallback']} marginal {moved}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
