"""Strobe delay against code at each corner on both pad edges, with the step between adjacent codes."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

EDGES = ("rise", "fall")
STYLE = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


class PlotError(ValueError):
    pass


def read_codes(path):
    """Codes and delays (ps) on the rising and the falling pad edge from a delay bench's codes.txt."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from error
    if not rows:
        raise PlotError(f"{path}: no codes")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise PlotError(f"{path}: a line is not three numbers") from None
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a line is not three numbers")
    codes = table[:, 0].astype(int)
    if np.any(np.diff(codes) <= 0):
        raise PlotError(f"{path}: codes out of order")
    return codes, {"rise": table[:, 1], "fall": table[:, 2]}


def adjacent_steps(codes, delays):
    """Codes c and the step from c to c + 1, where both were timed."""
    pairs = np.flatnonzero(np.diff(codes) == 1)
    return codes[pairs], delays[pairs + 1] - delays[pairs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the delay bench with one folder a corner, each holding codes.txt")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--label", required=True, help="the run that made the tables")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        tables = {corner: read_codes(os.path.join(args.run, corner, "codes.txt")) for corner in args.corners}
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 7), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for corner, (codes, delays) in tables.items():
        color = STYLE.get(corner, "k")
        # a partial run leaves gaps, which are not bridged
        gaps = np.flatnonzero(np.diff(codes) > 1) + 1
        for edge, line in zip(EDGES, ("-", "--")):
            top.plot(np.insert(codes.astype(float), gaps, np.nan), np.insert(delays[edge], gaps, np.nan), line,
                     color=color, linewidth=1, label=f"{corner}, {edge}")
            step_codes, step = adjacent_steps(codes, delays[edge])
            bottom.plot(step_codes, step, linestyle="none", color=color, markersize=3,
                        marker="." if edge == "rise" else "x", label=f"{corner}, {edge}")
    top.set_ylabel("DQS pad to shared strobe (ps)")
    top.set_title(f"Strobe delay codes, {args.label}", fontsize=10)
    top.legend(fontsize=8, ncol=3)
    top.grid(alpha=0.3)
    bottom.axhline(16, color="k", linewidth=0.6, linestyle=":")
    bottom.axhline(0, color="k", linewidth=0.6)
    bottom.set_xlabel("strobe code")
    bottom.set_ylabel("step to the next code (ps)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out, dpi=120)
    return 0


if __name__ == "__main__":
    sys.exit(main())
