"""Error map of one bit over deskew and vref codes at the trained strobe and duty codes."""

import numpy as np

from model.params import DESKEW_CODES, EDGES, LANE_BIT
from model.training import VREF_CODES

OPEN_BER = 1e-6
CLOSED_BER = 1e-2


def eye_scan(params, decisions, result, bit=LANE_BIT):
    """Error probability per bit (deskew, vref), both slicers, on the training pattern with jitter."""
    rates = np.zeros((DESKEW_CODES, VREF_CODES))
    if result.timing.error or result.timeout or params.dead[bit]:
        return rates + 0.5
    sweeps = result.sweeps
    deskews = np.arange(DESKEW_CODES)
    for edge in EDGES:
        if params.stuck(edge)[bit] >= 0:
            rates += 0.25
            continue
        phases = sweeps.phase(bit, edge, result.timing.strobe, deskews, result.duty[bit])
        values = decisions.around(phases)
        for vref in range(VREF_CODES):
            threshold = np.full(DESKEW_CODES, sweeps.threshold(bit, edge, vref))
            errors, _ = decisions.error_probability(phases, threshold, values)
            rates[:, vref] += 0.5 * errors.mean(axis=1)
    return rates


def classify(rates):
    """Expected reading of each point: 0 must read open, 1 must read closed, -1 either.

    The logic may train a code one step away from the model's, which moves the map by one deskew or vref
    step, so a point is decisive only when its four neighbours are in the same class.
    """
    decided = np.where(rates < OPEN_BER, 0, np.where(rates > CLOSED_BER, 1, -1))
    padded = np.pad(decided, 1, mode="edge")
    same = ((padded[:-2, 1:-1] == decided) & (padded[2:, 1:-1] == decided)
            & (padded[1:-1, :-2] == decided) & (padded[1:-1, 2:] == decided))
    return np.where(same, decided, -1)


def write(rates, stem):
    np.save(f"{stem}.npy", rates)
    header = "deskew," + ",".join(f"vref{v}" for v in range(rates.shape[1]))
    rows = [f"{d}," + ",".join(f"{r:.3e}" for r in rates[d]) for d in range(rates.shape[0])]
    with open(f"{stem}.csv", "w") as handle:
        handle.write(header + "\n" + "\n".join(rows) + "\n")
