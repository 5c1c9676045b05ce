"""Small PNG plots of the model's results."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model.stateye import TARGET_BER  # noqa: E402

FLOOR = 1e-30


def statistical_eye(eye, gain, samples, path, title):
    """Contours of log10 error rate over phase and threshold referred to the pad."""
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    levels = np.log10(np.maximum(eye.ber.T, FLOOR))
    image = axes.contourf(eye.phases * 1e12, eye.thresholds / gain * 1e3, levels,
                          levels=np.arange(-30, 0.5, 3), cmap="viridis")
    axes.contour(eye.phases * 1e12, eye.thresholds / gain * 1e3, levels, levels=[np.log10(TARGET_BER)],
                 colors="white", linewidths=1.2)
    for (name, (phase, threshold)), offset in zip(samples.items(), ((4, 4), (4, -10))):
        axes.plot(phase * 1e12, threshold / gain * 1e3, "x", color="red")
        axes.annotate(name, (phase * 1e12, threshold / gain * 1e3), color="red", fontsize=8,
                      xytext=offset, textcoords="offset points")
    figure.colorbar(image, ax=axes, label="log10 BER")
    axes.set_xlabel("phase after the pad bit boundary (ps)")
    axes.set_ylabel("threshold at the pad (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bathtub(phases, curves, samples, path, title):
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for name, ber in curves.items():
        axes.semilogy(phases * 1e12, np.maximum(ber, FLOOR), label=name)
    for name, phase in samples.items():
        axes.axvline(phase * 1e12, color="gray", linestyle=":", linewidth=1)
    axes.axhline(TARGET_BER, color="red", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("phase after the pad bit boundary (ps)")
    axes.set_ylabel("BER")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def eye_scan(rates, path, title):
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    image = axes.imshow(np.log10(np.maximum(rates.T, 1e-12)), origin="lower", aspect="auto", cmap="magma",
                        vmin=-12, vmax=0)
    figure.colorbar(image, ax=axes, label="log10 error rate")
    axes.set_xlabel("deskew code")
    axes.set_ylabel("vref code")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def waveform(t, v, ui, t_start, t_stop, path, title):
    """Slicer-input waveform folded over two UI."""
    inside = (t >= t_start) & (t <= t_stop)
    folded = np.mod(t[inside] - t_start, 2 * ui)
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.plot(folded * 1e12, v[inside] * 1e3, ",", color="navy", alpha=0.5)
    axes.axhline(0, color="red", linewidth=0.8)
    axes.set_xlabel("time modulo 2 UI (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
