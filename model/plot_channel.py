"""Insertion loss and crosstalk of both channels: python3 -m model.plot_channel [OUTFILE]."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import channel

COLOURS = {"short": "tab:blue", "long": "tab:red"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    outfile = Path(argv[0]) if argv else channel.ROOT / "doc" / "channel_loss.png"
    f = np.linspace(0, 4e9, 401)

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    for name in ("short", "long"):
        h = channel.dq_transfer(name, f)
        dc = abs(h["through"][0])
        label = f"{name} ({channel.loss_db(name):.2f} dB at 1 GHz)"
        axes.plot(f / 1e9, 20 * np.log10(abs(h["through"]) / dc), color=COLOURS[name], label=label)
        axes.plot(f[1:] / 1e9, 20 * np.log10(abs(h["fext_a1"][1:]) / dc), color=COLOURS[name], linestyle="--",
                  label=f"{name} FEXT")
        axes.plot(f[1:] / 1e9, 20 * np.log10(abs(h["next_a1"][1:]) / dc), color=COLOURS[name], linestyle=":",
                  label=f"{name} NEXT")

    axes.axvline(1.0, color="grey", linewidth=0.6)
    axes.set_xlim(0, 4)
    axes.set_ylim(-60, 3)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|H(f) / H(0)| (dB)")
    axes.set_title("DQ channels, 40 ohm driver to pad, 200 fF (long: 60 ohm termination)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    outfile.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(outfile)
    print(f"wrote {outfile}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
