"""Deterministic slicer-input waveform and eye width for the exact bits of a transistor run."""

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.signal import fftconvolve

from measure.eye import eye_width
from measure.prbs import shift
from measure.stimulus import AGGRESSOR_SHIFTS
from model import plot, pulse, training
from model.params import ParamsError, load

VREF_DRAWS = 50


def read_bits(path):
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"bits file {path}: {error}") from error
    if not text or any(word not in ("0", "1") for word in text):
        raise ValueError(f"bits file {path}: expected one 0 or 1 a line")
    return np.array([int(word) for word in text])


def trained_vref(params, pulses, channel, codes):
    if codes is not None:
        try:
            return int(tomllib.loads(Path(codes).read_text())[channel]["vref"])
        except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"codes file {codes}: no vref for the {channel} channel ({error})") from error
    result, _ = training.train(params, pulses, channel, draws=VREF_DRAWS)
    return result.vref


def waveform(pulses, bits, t0, t_stop, vref_v):
    """Time (s) and outp - outn (V) for the victim bits from t0 and both aggressors, the preamp's own delay and
    the channel flight included, with the trained vref subtracted through the preamp's DC gain."""
    dt = pulses.dt
    ui = pulses.ui
    steps = int(round(ui / dt))
    if abs(steps * dt - ui) > 1e-6 * dt:
        raise ValueError("the UI must be a whole number of time steps")
    start = int(np.floor(t0 / dt))
    fraction = t0 / dt - start
    points = max(int(np.ceil(t_stop / dt)), start + len(bits) * steps) + steps

    # Response to a bit launched at sample zero
    after_launch = np.arange(len(pulses.through) - pulses.origin + int((pulses.flight + pulses.preamp_delay) / dt))
    times = (after_launch - fraction) * dt - pulses.flight - pulses.preamp_delay

    def respond(sent, wave):
        impulses = np.zeros(points)
        impulses[start + np.arange(len(sent)) * steps] = sent
        return fftconvolve(impulses, pulses.sample(wave, times))[:points]

    aggressors = [shift(bits, k) for k in AGGRESSOR_SHIFTS]
    v = respond(bits, pulses.through)
    for sent, wave in zip(aggressors, pulses.aggressors):
        v += respond(sent, wave)
    return np.arange(points) * dt, v - pulses.gain * vref_v


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pattern")
    parser.add_argument("params")
    parser.add_argument("--channel", choices=("long", "short"), required=True)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--ui", type=float, default=pulse.UI)
    parser.add_argument("--t0", type=float, default=1e-9)
    parser.add_argument("--t-start", type=float, required=True)
    parser.add_argument("--t-stop", type=float, required=True)
    parser.add_argument("--codes", help="codes.toml of the model run, for the trained vref")
    parser.add_argument("--vref", type=int, help="vref code, instead of training for it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
        bits = read_bits(args.bits)
        pulses = pulse.build(params, args.channel, ui=args.ui)
        vref = args.vref if args.vref is not None else trained_vref(params, pulses, args.channel, args.codes)
        if not 0 <= vref < training.VREF_CODES:
            raise ValueError(f"vref code {vref} is outside 0..127")
        t, v = waveform(pulses, bits, args.t0, args.t_stop, params.vref_taps_v[vref])
        width = eye_width(t, v, args.ui, 0.0, args.t_start, args.t_stop)
    except (ParamsError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    stem = out / f"pattern_{args.channel}"
    np.savetxt(f"{stem}.csv", np.column_stack((t, v)), fmt="%.6e", delimiter=",", header="t_s,v_v",
               comments="")
    plot.waveform(t, v, args.ui, args.t_start, args.t_stop, f"{stem}.png",
                  f"{args.channel} channel, {params.corner}, vref {vref}: {len(bits)} bits (model)")
    print(f"model_vref = {vref}")
    print(f"model_eye_width_ps = {width * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
