"""Where the trained eye goes, cause by cause, and what a faster preamplifier or weaker crosstalk buys.

    python3 -m model.breakdown PARAMS --channel long [--speeds 1.1,1.2]
"""

import argparse
import sys
from dataclasses import replace

import numpy as np

from measure.stimulus import AGGRESSOR_SHIFTS
from model import pulse, stateye, training
from model.params import EDGES, LANE_BIT, ParamsError, load

THRESHOLD_LEVELS = 61
# A jitter far below a phase step leaves the eye's own edges
QUIET_RJ = 0.05e-12
SPEEDS = (1.1, 1.2, 1.3, 1.5)
# Codes are taken at their median over noise draws, as the model bench takes them; one vref code moves the
# long channel's trained width by about 20 ps at tt, and the noiseless outcome can sit a code away
DRAWS = 100


# Receiver and crosstalk variants

def ideal_preamp(f, gain, rise, fall):
    flat = np.full_like(rise, gain)
    return gain, flat, flat


def mean_preamp(f, gain, rise, fall):
    mean = (rise + fall) / 2
    return gain, mean, mean


def faster_preamp(speed):
    """The measured responses compressed in time by speed, H(f / speed), so every edge and tail is shorter by
    that factor and the DC gain stays."""
    def shape(f, gain, rise, fall):
        def scaled(response):
            return (np.interp(f / speed, f, response.real) + 1j * np.interp(f / speed, f, response.imag))
        return gain, scaled(rise), scaled(fall)
    return shape


def quiet_neighbours(pulses):
    return replace(pulses, aggressors=tuple(np.zeros_like(wave) for wave in pulses.aggressors))


def weaker_neighbours(pulses, factor):
    return replace(pulses, aggressors=tuple(factor * wave for wave in pulses.aggressors))


# Openings

def openings(pulses, thresholds, rj):
    """Widest 1e-12 opening (s) at each slicer-input threshold."""
    eye = stateye.statistical_eye(pulses, np.atleast_1d(thresholds), rj)
    return np.array([stateye.widest_opening(eye.phases, eye.ber[:, k])[0] for k in range(len(eye.thresholds))])


def best_opening(pulses, rj, levels=THRESHOLD_LEVELS):
    """Widest opening over thresholds from 20 to 80 % of a long run of ones, and that threshold."""
    settled = pulses.through.sum() * pulses.dt / pulses.ui
    grid = np.linspace(0.2, 0.8, levels) * settled
    widths = openings(pulses, grid, rj)
    k = int(np.argmax(widths))
    return widths[k], grid[k]


def worst(slicers, key):
    return min(slicer[key] for slicer in slicers.values())


# Trained eye

def trained(params, pulses, channel, neighbour_shifts=(0, 0), draws=DRAWS):
    """Trained width, each slicer's margins, phase and threshold, and the training result."""
    result, decisions = training.train(params, pulses, channel, draws=draws, neighbour_shifts=neighbour_shifts)
    eye_thresholds = [result.thresholds[edge][LANE_BIT] for edge in EDGES]
    eye = stateye.statistical_eye(pulses, eye_thresholds, params.rj_ps * 1e-12)
    timing = result.timing
    slicers = {}
    for column, edge in enumerate(EDGES):
        phase = result.sweeps.phase(LANE_BIT, edge, timing.strobe, timing.deskew[LANE_BIT], timing.duty[LANE_BIT])
        folded = stateye.fold(phase, pulses.ui)
        ber = eye.ber[:, column]
        edges = stateye.open_interval(eye.phases, ber, folded)
        if edges is None:
            _, edges = stateye.widest_opening(eye.phases, ber)
        slicers[edge] = {
            "phase": phase,
            "folded": folded,
            "threshold": eye_thresholds[column],
            "margins": stateye.margins(eye.phases, ber, folded),
            "eye": edges,
            "opening": stateye.widest_opening(eye.phases, ber)[0],
        }
    width = stateye.trained_width({edge: s["margins"] for edge, s in slicers.items()})
    return width, slicers, result, decisions


def pass_centre(decisions, thresholds, around, ui, span=None):
    """Centre (s) of the run of phases around a sampling phase where a slicer passes a count at every threshold
    of a pair, found on a 1 ps grid rather than on strobe codes; None when the phase itself fails."""
    span = ui if span is None else span
    low = max(around - span, decisions.phases[0] + (decisions.reach + 3) * training.PHASE_STEP)
    high = min(around + span, decisions.phases[-1] - (decisions.reach + 3) * training.PHASE_STEP)
    phases = np.arange(low, high, training.PHASE_STEP)
    passing = np.ones(len(phases), dtype=bool)
    for threshold in thresholds:
        errors, _ = decisions.error_probability(phases, np.full(len(phases), threshold))
        passing &= training.slicer_pass(errors) > 0.5
    run = stateye.run_around(passing, int(np.argmin(np.abs(phases - around))))
    if run is None:
        return None
    return (phases[run[0]] + phases[run[1]]) / 2


def sampling_split(result, decisions, slicers):
    """Each slicer's sampling error split into the rule's own bias (centre of its pass window at the training
    thresholds against the centre of the 1e-12 eye) and what the codes add (trained phase against that pass
    window's centre)."""
    split = {}
    for edge in EDGES:
        slicer = slicers[edge]
        levels = result.timing.levels or (result.vref_start,)
        thresholds = [result.sweeps.threshold(LANE_BIT, edge, level) for level in levels]
        centre = pass_centre(decisions, thresholds, slicer["phase"], decisions.ui)
        eye_centre = (slicer["eye"][0] + slicer["eye"][1]) / 2
        error = slicer["folded"] - eye_centre
        if centre is None:
            split[edge] = {"error": error, "rule": float("nan"), "codes": float("nan")}
            continue
        rule = stateye.fold(centre, decisions.ui) - eye_centre
        split[edge] = {"error": error, "rule": rule, "codes": error - rule}
    return split


def strobe_step_at(result):
    """Largest step (s) of the sampling phase between adjacent strobe codes within 16 codes of the trained one."""
    codes = np.clip(np.arange(result.timing.strobe - 16, result.timing.strobe + 17), 0, 255)
    steps = []
    for edge in EDGES:
        phases = result.sweeps.phase(LANE_BIT, edge, codes, result.timing.deskew[LANE_BIT],
                                     result.timing.duty[LANE_BIT])
        steps.append(np.abs(np.diff(phases)).max())
    return max(steps)


# Breakdown

def breakdown(params, channel_name, channel=None, speeds=SPEEDS, neighbours=(0.5,), draws=DRAWS):
    rj = params.rj_ps * 1e-12
    pulses = pulse.build(params, channel_name, channel)
    ui = pulses.ui
    width, slicers, result, decisions = trained(params, pulses, channel_name, draws=draws)

    # Sequential removal: each opening drops one cause from the one before
    at_threshold = worst(slicers, "opening")
    best, best_threshold = best_opening(pulses, rj)
    without_jitter, _ = best_opening(pulses, QUIET_RJ)
    quiet = quiet_neighbours(pulses)
    without_crosstalk, _ = best_opening(quiet, QUIET_RJ)
    flat = quiet_neighbours(pulse.build(params, channel_name, channel, shape=ideal_preamp))
    without_preamp, _ = best_opening(flat, QUIET_RJ)
    mean = quiet_neighbours(pulse.build(params, channel_name, channel, shape=mean_preamp))
    preamp_mean, _ = best_opening(mean, QUIET_RJ)

    figures = {
        "trained_width_ps": width,
        "opening_trained_threshold_ps": at_threshold,
        "opening_best_threshold_ps": best,
        "opening_without_rj_ps": without_jitter,
        "opening_without_crosstalk_ps": without_crosstalk,
        "opening_preamp_one_response_ps": preamp_mean,
        "opening_ideal_preamp_ps": without_preamp,
        "loss_centring_ps": at_threshold - width,
        "loss_threshold_ps": best - at_threshold,
        "loss_rj_ps": without_jitter - best,
        "loss_crosstalk_ps": without_crosstalk - without_jitter,
        "loss_preamp_ps": without_preamp - without_crosstalk,
        "loss_preamp_edges_ps": preamp_mean - without_crosstalk,
        "loss_channel_isi_ps": ui - without_preamp,
        "best_threshold_mv": best_threshold * 1e3,
        "strobe_step_ps": strobe_step_at(result),
    }
    for edge, split in sampling_split(result, decisions, slicers).items():
        figures[f"sampling_error_{edge}_ps"] = split["error"]
        figures[f"sampling_rule_{edge}_ps"] = split["rule"]
        figures[f"sampling_codes_{edge}_ps"] = split["codes"]
        figures[f"threshold_{edge}_mv"] = slicers[edge]["threshold"] * 1e3
        figures[f"margin_{edge}_left_ps"], figures[f"margin_{edge}_right_ps"] = slicers[edge]["margins"]

    # Training whose neighbours carry the pattern shifted as in the lane run, so that their crosstalk during
    # training is as uncorrelated with the victim as in operation
    width_shifted, slicers_shifted, result_shifted, decisions_shifted = trained(params, pulses, channel_name,
                                                                                AGGRESSOR_SHIFTS, draws)
    figures["trained_width_uncorrelated_training_ps"] = width_shifted
    split = sampling_split(result_shifted, decisions_shifted, slicers_shifted)
    for edge in EDGES:
        figures[f"sampling_error_uncorrelated_training_{edge}_ps"] = split[edge]["error"]

    # What a faster preamplifier or weaker crosstalk buys, trained again each time
    for speed in speeds:
        faster = pulse.build(params, channel_name, channel, shape=faster_preamp(speed))
        figures[f"trained_width_preamp_x{speed:g}_ps"] = trained(params, faster, channel_name, draws=draws)[0]
        figures[f"opening_preamp_x{speed:g}_ps"] = best_opening(faster, rj)[0]
    for factor in neighbours:
        weaker = weaker_neighbours(pulses, factor)
        figures[f"trained_width_crosstalk_x{factor:g}_ps"] = trained(params, weaker, channel_name, draws=draws)[0]
        figures[f"opening_crosstalk_x{factor:g}_ps"] = best_opening(weaker, rj)[0]
    return {name: value * 1e12 if name.endswith("_ps") else value for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.breakdown", description="eye width by cause")
    parser.add_argument("params")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--speeds", default=",".join(f"{s:g}" for s in SPEEDS),
                        help="preamplifier speed-ups to try, comma-separated factors")
    parser.add_argument("--neighbours", default="0.5", help="crosstalk scale factors to try, comma-separated")
    parser.add_argument("--draws", type=int, default=DRAWS, help="noise draws for the expected codes")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        speeds = [float(s) for s in args.speeds.split(",") if s]
        neighbours = [float(s) for s in args.neighbours.split(",") if s]
    except (ParamsError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if any(s <= 0 for s in speeds + neighbours) or args.draws < 0:
        print("error: factors must be positive", file=sys.stderr)
        return 2
    try:
        figures = breakdown(params, args.channel, speeds=speeds, neighbours=neighbours, draws=args.draws)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
