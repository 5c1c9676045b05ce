"""Error map of the lane bit over deskew and vref codes at the trained strobe code."""

import numpy as np

from model.params import LANE_BIT
from model.training import DESKEW_CODES, VREF_CODES, slicer_thresholds


def eye_scan(params, decisions, result, gain):
    """Error probability per bit (deskew, vref), both slicers, on the training pattern with jitter."""
    rates = np.zeros((DESKEW_CODES, VREF_CODES))
    if result.timing.error:
        return rates + 0.5
    deskews = np.arange(DESKEW_CODES)
    levels = np.array([slicer_thresholds(params, gain, result.trims, v) for v in range(VREF_CODES)])
    for column, edge in enumerate(("even", "odd")):
        phases = params.sample_phase_ps(result.timing.strobe, deskews, edge, params.skew_ps[LANE_BIT]) * 1e-12 \
            + result.strobe_shift[column]
        values = decisions.around(phases)
        for vref in range(VREF_CODES):
            errors, _ = decisions.error_probability(phases, levels[vref, column], values)
            rates[:, vref] += 0.5 * errors.mean(axis=1)
    return rates


def write(rates, stem):
    np.save(f"{stem}.npy", rates)
    header = "deskew," + ",".join(f"vref{v}" for v in range(rates.shape[1]))
    rows = [f"{d}," + ",".join(f"{r:.3e}" for r in rates[d]) for d in range(rates.shape[0])]
    with open(f"{stem}.csv", "w") as handle:
        handle.write(header + "\n" + "\n".join(rows) + "\n")
