"""Eye plot of the transistor lane at the slicer input, with the model's eye for the same bits beside it."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.bits import crossings
from measure.eye import eye_width
from measure.waveform import read_wrdata


def fold(t, v, ui, t_start, t_stop):
    """Traces of two UIs each, centred on the eye: the crossing phase is put at 0 and at one UI."""
    keep = (t >= t_start) & (t <= t_stop)
    t, v = t[keep], v[keep]
    phase = np.angle(np.mean(np.exp(2j * np.pi * crossings(t, v, 0.0) / ui))) / (2 * np.pi) * ui
    grid = np.arange(0, 2 * ui, ui / 100)
    starts = np.arange(t[0] - phase + ui, t[-1] - 2 * ui, ui) // ui * ui + phase
    return grid, [np.interp(start + grid, t, v) for start in starts]


def draw(axis, t, v, ui, t_start, t_stop, title):
    grid, traces = fold(t, v, ui, t_start, t_stop)
    for trace in traces:
        axis.plot(grid * 1e12, trace * 1e3, color="tab:blue", alpha=0.15, linewidth=0.6)
    width = eye_width(t, v, ui, 0.0, t_start, t_stop)
    axis.set_title(f"{title}\neye width {width * 1e12:.0f} ps at 0 V", fontsize=9)
    axis.set_xlabel("time (ps)")
    axis.axhline(0, color="k", linewidth=0.5)
    axis.grid(alpha=0.3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file of the transistor lane")
    parser.add_argument("model", help="pattern_long.csv of the model for the same bits")
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--t-start", type=float, required=True)
    parser.add_argument("--t-stop", type=float, required=True)
    parser.add_argument("--title", default="")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        wave = read_wrdata(args.waves, ["pdiff"])
        model = np.loadtxt(args.model, delimiter=",", skiprows=1)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    draw(axes[0], wave["time"], wave["pdiff"], args.ui, args.t_start, args.t_stop,
         "transistor lane (schematic)")
    draw(axes[1], model[:, 0], model[:, 1], args.ui, args.t_start, args.t_stop, "model, same bits")
    axes[0].set_ylabel("outp - outn (mV)")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
