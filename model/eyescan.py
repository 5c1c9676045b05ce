"""Error map of one bit over deskew and vref codes at the trained strobe and duty codes, and the reading that the
logic's eye scan must give at each point."""

import numpy as np

from model.params import DESKEW_CODES, DUTY_CODES, EDGES, LANE_BIT, STROBE_CODES
from model.training import TRIM_CODES, VREF_CODES

OPEN_BER = 1e-6
CLOSED_BER = 1e-2
DESKEWS = np.arange(DESKEW_CODES)


def slicer_errors(sweeps, decisions, bit, edge, strobe, duty, threshold_shift=0.0, phase_shift=0.0):
    """Error probability (deskew, vref) of one slicer on the training pattern with jitter, with its threshold and
    sampling phase moved by the given amounts (V at the slicer input, s)."""
    phases = sweeps.phase(bit, edge, strobe, DESKEWS, duty) + phase_shift
    values = decisions.around(phases)
    errors = np.empty((DESKEW_CODES, VREF_CODES))
    for vref in range(VREF_CODES):
        threshold = np.full(DESKEW_CODES, sweeps.threshold(bit, edge, vref) + threshold_shift)
        errors[:, vref] = decisions.error_probability(phases, threshold, values)[0].mean(axis=1)
    return errors


def unscanned(params, result, bit):
    return result.timing.error or result.timeout or params.dead[bit]


def eye_scan(params, decisions, result, bit=LANE_BIT):
    """Error probability per bit (deskew, vref), both slicers, at the model's codes."""
    rates = np.zeros((DESKEW_CODES, VREF_CODES))
    if unscanned(params, result, bit):
        return rates + 0.5
    for edge in EDGES:
        if params.stuck(edge)[bit] >= 0:
            rates += 0.25
            continue
        rates += 0.5 * slicer_errors(result.sweeps, decisions, bit, edge, result.timing.strobe, result.duty[bit])
    return rates


def steps(code, count):
    """Moves of at most one step from a code that stay inside its range."""
    return [k for k in (-1, 0, 1) if 0 <= code + k < count]


def reading_bounds(params, pulses, decisions, result, bit=LANE_BIT):
    """Least and greatest error probability per bit (deskew, vref) over the codes that the logic may train.

    The logic bench holds a code to the model's within one step, and the scan runs at the logic's codes: the
    strobe moves both slicers, the duty code the odd one, a slicer's trim code its threshold by one trim step,
    and the DQS receiver's trim code both strobe edges by the shift of its trip point. Deskew and vref are the
    scan's own axes."""
    if unscanned(params, result, bit):
        rates = np.full((DESKEW_CODES, VREF_CODES), 0.5)
        return rates, rates
    dqs = result.trims["dqs"]
    trained_shift = np.array(pulses.strobe_shift(dqs.residual_mv * 1e-3))
    dqs_shifts = [np.array(pulses.strobe_shift((dqs.residual_mv + k * params.dqs_trim_step_mv) * 1e-3))
                  - trained_shift for k in steps(dqs.code, TRIM_CODES)]
    strobe, duty = result.timing.strobe, result.duty[bit]
    low = np.zeros((DESKEW_CODES, VREF_CODES))
    high = np.zeros((DESKEW_CODES, VREF_CODES))
    for column, edge in enumerate(EDGES):
        if params.stuck(edge)[bit] >= 0:
            low += 0.25
            high += 0.25
            continue
        duties = [duty + k for k in steps(duty, DUTY_CODES)] if edge == "odd" else [duty]
        trims = [k * params.slicer_trim_step_mv * 1e-3 for k in steps(result.trims[edge][bit].code, TRIM_CODES)]
        maps = np.array([slicer_errors(result.sweeps, decisions, bit, edge, strobe + s, d, t, shift[column])
                         for s in steps(strobe, STROBE_CODES) for d in duties for t in trims for shift in dqs_shifts])
        low += 0.5 * maps.min(axis=0)
        high += 0.5 * maps.max(axis=0)
    return low, high


def classify(low, high):
    """Expected reading of each point from its least and greatest error probability: 0 must read open, 1 must
    read closed, -1 either."""
    return np.where(high < OPEN_BER, 0, np.where(low > CLOSED_BER, 1, -1))


def write(rates, stem):
    np.save(f"{stem}.npy", rates)
    header = "deskew," + ",".join(f"vref{v}" for v in range(rates.shape[1]))
    rows = [f"{d}," + ",".join(f"{r:.3e}" for r in rates[d]) for d in range(rates.shape[0])]
    with open(f"{stem}.csv", "w") as handle:
        handle.write(header + "\n" + "\n".join(rows) + "\n")
