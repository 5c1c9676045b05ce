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
from model.params import EDGES, LANE_BIT, ParamsError, load

EDGE_DESKEWS = (16, 48)


def read_bits(path):
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"bits file {path}: {error}") from error
    if not text or any(word not in ("0", "1") for word in text):
        raise ValueError(f"bits file {path}: expected one 0 or 1 a line")
    return np.array([int(word) for word in text])


def trained_codes(params, pulses, channel, codes):
    """Trained vref, strobe and lane-bit duty codes, and the residual offsets (mV) of the lane bit's slicers and
    of the DQS receiver, from a codes file or by training."""
    if codes is None:
        result, _ = training.train(params, pulses, channel, draws=0)
        trims = result.trims
        return {"vref": result.vref, "strobe": result.timing.strobe, "duty": result.duty[LANE_BIT],
                "even": trims["even"][LANE_BIT].residual_mv, "odd": trims["odd"][LANE_BIT].residual_mv,
                "dqs": trims["dqs"].residual_mv}
    try:
        table = tomllib.loads(Path(codes).read_text())[channel]
        found = {name: int(table[name]) for name in ("vref", "strobe", "trim_dqs")}
        found["duty"] = int(table["duty"][LANE_BIT])
        for edge in EDGES:
            found[f"trim_{edge}"] = int(table[f"trim_{edge}"][LANE_BIT])
    except (OSError, KeyError, IndexError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"codes file {codes}: no trained codes for the {channel} channel ({error})") from error
    step = params.slicer_trim_step_mv
    residual = {edge: params.offset_mv(edge)[LANE_BIT] + (found[f"trim_{edge}"] - training.TRIM_ZERO) * step
                for edge in EDGES}
    residual["dqs"] = params.dqs_offset_mv + (found["trim_dqs"] - training.TRIM_ZERO) * params.dqs_trim_step_mv
    return {"vref": found["vref"], "strobe": found["strobe"], "duty": found["duty"], **residual}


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


def pass_window(pulses, t, v, bits, t0, t_start, t_stop, parity, phase, threshold):
    """Edges (s, from the sampling instant) of the open interval of sampling phases nearest phase in which the
    slicer of the given bit parity decides every one of its bits in the run correctly."""
    ui = pulses.ui
    taus = phase + np.arange(-ui, ui + pulses.dt / 2, pulses.dt)
    k = np.arange(parity, len(bits), 2)
    times = t0 + k[:, None] * ui + pulses.flight + pulses.preamp_delay + taus[None, :]
    inside = (times.min(axis=1) >= t_start) & (times.max(axis=1) <= t_stop)
    if not inside.any():
        raise ValueError("no bit of this slicer lies inside the compared span")
    decided = np.interp(times[inside], t, v) > threshold
    correct = np.all(decided == (bits[k[inside]] == 1)[:, None], axis=0)
    if not correct.any():
        raise ValueError("the pass window is closed at every phase")

    # Runs of correct phases, the one nearest the sampling instant
    index = np.flatnonzero(correct)
    breaks = np.flatnonzero(np.diff(index) > 1)
    starts = np.concatenate(([index[0]], index[breaks + 1]))
    ends = np.concatenate((index[breaks], [index[-1]]))
    centre = len(taus) // 2
    first, last = min(zip(starts, ends), key=lambda run: 0 if run[0] <= centre <= run[1]
                      else min(abs(run[0] - centre), abs(run[1] - centre)))
    return taus[first] - phase, taus[last] - phase


def window_edges(params, pulses, trained, t, v, bits, t0, t_start, t_stop):
    """Pass-window edges of both slicers of the lane bit at the trained strobe code and two deskew codes."""
    shift = dict(zip(EDGES, pulses.strobe_shift(trained["dqs"] * 1e-3)))
    edges = {}
    for parity, edge in enumerate(EDGES):
        for deskew in EDGE_DESKEWS:
            phase = params.sample_phase_ps(trained["strobe"], deskew, edge, LANE_BIT, trained["duty"]) * 1e-12 \
                + shift[edge]
            # A clock edge m whole UIs after the boundary of bit k decides bit k + m
            m = int(np.floor(phase / pulses.ui))
            edges[(edge, deskew)] = pass_window(pulses, t, v, bits, t0, t_start, t_stop, (parity + m) % 2,
                                                phase - m * pulses.ui, trained[edge] * 1e-3)
    return edges


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pattern")
    parser.add_argument("params")
    parser.add_argument("--channel", choices=("long", "short"), required=True)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--ui", type=float, default=pulse.UI)
    parser.add_argument("--t0", type=float, default=1e-9)
    parser.add_argument("--t-start", type=float, required=True)
    parser.add_argument("--t-stop", type=float, required=True)
    parser.add_argument("--codes", help="codes.toml of the model run, for the trained codes")
    parser.add_argument("--vref", type=int, help="vref code, instead of training for it")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
        bits = read_bits(args.bits)
        pulses = pulse.build(params, args.channel, ui=args.ui)
        trained = trained_codes(params, pulses, args.channel, args.codes)
        vref = args.vref if args.vref is not None else trained["vref"]
        if not 0 <= vref < training.VREF_CODES:
            raise ValueError(f"vref code {vref} is outside 0..127")
        t, v = waveform(pulses, bits, args.t0, args.t_stop, params.vref_taps_v[vref])
        width = eye_width(t, v, args.ui, 0.0, args.t_start, args.t_stop)
        edges = window_edges(params, pulses, trained, t, v, bits, args.t0, args.t_start, args.t_stop)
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
    print(f"model_strobe = {trained['strobe']}")
    for (edge, deskew), (early, late) in edges.items():
        print(f"window_{edge}_{deskew}_early_ps = {early * 1e12:.4g}")
        print(f"window_{edge}_{deskew}_late_ps = {late * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
