"""python3 -m model PARAMS --channel long|short|both --out DIR"""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import cases, eyescan, plot, pulse, stateye, training
from model.params import BITS, EDGES, LANE_BIT, ParamsError, load

PLOT_LEVELS = 121


def trained_eye(params, pulses, result):
    """Statistical eye of the lane bit, with its margins at the trained sampling phases and thresholds."""
    one_level = pulses.through.sum() * pulses.dt / pulses.ui
    grid = np.linspace(0.1, 0.9, PLOT_LEVELS) * one_level
    trained = np.array([result.thresholds[edge][LANE_BIT] for edge in EDGES])
    eye = stateye.statistical_eye(pulses, np.concatenate((grid, trained)), params.rj_ps * 1e-12)

    timing = result.timing
    samples, margins, errors = {}, {}, {}
    for column, edge in enumerate(EDGES):
        phase = result.sweeps.phase(LANE_BIT, edge, timing.strobe, timing.deskew[LANE_BIT], timing.duty[LANE_BIT])
        phase = stateye.fold(phase, pulses.ui)
        ber = eye.ber[:, PLOT_LEVELS + column]
        margins[edge] = stateye.margins(eye.phases, ber, phase)
        samples[edge] = (phase, trained[column])
        errors[edge] = stateye.sampling_error(eye.phases, ber, phase)
    return eye, samples, margins, errors


def run_channel(params, name, out, channel=None, draws=training.DRAWS, label=None):
    """Train on one channel, write its files into out and return its figures and codes."""
    pulses = pulse.build(params, name, channel)
    result, decisions = training.train(params, pulses, name, draws=draws)
    eye, samples, margins, errors = trained_eye(params, pulses, result)

    ui = pulses.ui
    width = stateye.trained_width(margins)
    opening, _ = stateye.widest_opening(eye.phases, eye.ber[:, PLOT_LEVELS])
    figures = {
        f"eye_width_{name}_ui": width / ui,
        f"eye_width_{name}_ps": width * 1e12,
        f"eye_margin_{name}_even_ps": min(margins["even"]) * 1e12,
        f"eye_margin_{name}_odd_ps": min(margins["odd"]) * 1e12,
        f"eye_opening_{name}_ps": opening * 1e12,
        f"sampling_error_{name}_even_ps": errors["even"] * 1e12,
        f"sampling_error_{name}_odd_ps": errors["odd"] * 1e12,
        f"strobe_{name}": result.timing.strobe,
        f"deskew_{name}_bit0": result.timing.deskew[LANE_BIT],
        f"duty_{name}_bit0": result.duty[LANE_BIT],
        f"centring_offset_{name}": result.timing.offset,
        f"fallback_{name}": int(result.fallback),
        f"vref_{name}": result.vref,
        f"vref_{name}_v": params.vref_taps_v[result.vref],
        f"timing_error_{name}": int(result.timing.error),
        f"marginal_{name}": len(result.marginal()),
        f"rj_{name}_ps": params.rj_ps,
        f"flight_{name}_ps": pulses.flight * 1e12,
        f"preamp_delay_{name}_ps": pulses.preamp_delay * 1e12,
    }

    # Files of this channel
    rates = eyescan.eye_scan(params, decisions, result)
    eyescan.write(rates, out / f"eyescan_{name}")
    scan = eyescan.classify(*eyescan.reading_bounds(params, pulses, decisions, result))
    cases.write_case(out / f"case_{name}.txt", cases.describe(f"{params.corner}_{name}", name, params, pulses,
                                                             result, scan, seed=cases.CORNER_SEED),
                     command=f"python3 -m model {params.path} --channel {name}")
    source = f"{label or params.path.stem}, {params.corner}, {name} channel"
    plot.eye_scan(rates, out / f"eyescan_{name}.png", f"{source}: lane bit at strobe {result.timing.strobe}")
    title = f"{source}, {params.rj_ps:.2f} ps rms RJ (model estimate)"
    grid = stateye.Eye(eye.phases, eye.thresholds[:PLOT_LEVELS], eye.ber[:, :PLOT_LEVELS], ui)
    plot.statistical_eye(grid, pulses.gain, samples, out / f"eye_{name}_model.png", title)
    curves = {edge: eye.ber[:, PLOT_LEVELS + k] for k, edge in enumerate(("even", "odd"))}
    plot.bathtub(eye.phases, curves, {edge: s[0] for edge, s in samples.items()},
                 out / f"bathtub_{name}_model.png", title)
    return figures, result


# codes.toml

def toml_value(value):
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.4g}"


def codes_table(result):
    timing = result.timing
    codes = {
        "strobe": timing.strobe,
        "deskew": timing.deskew,
        "duty": result.duty,
        "trim_even": [trim.code for trim in result.trims["even"]],
        "trim_odd": [trim.code for trim in result.trims["odd"]],
        "trim_dqs": result.trims["dqs"].code,
        "vref": result.vref,
        "vref_start": result.vref_start,
        "vref_centre": -1 if timing.vref_centre is None else timing.vref_centre,
        "centring_offset": timing.offset,
    }
    flags = {
        "timing_error": timing.error,
        "timeout": result.timeout,
        "fallback": result.fallback,
        "dead": timing.dead,
        "deskew_clipped": timing.clipped,
        "duty_clipped": result.duty_clipped,
        "strobe_edge": timing.edge,
        "phase": result.phase_flag,
        "vref_error": result.vref_error,
        "trim_even": [trim.flag for trim in result.trims["even"]],
        "trim_odd": [trim.flag for trim in result.trims["odd"]],
        "trim_dqs": result.trims["dqs"].flag,
    }
    return codes, flags


def probability_table(probability):
    """Probabilities by field, a list for a per-bit field, with the case file's expect_ prefix dropped."""
    table = {}
    for key, value in probability.items():
        name, _, index = key.removeprefix("expect_").partition("[")
        if index:
            table.setdefault(name, [0.0] * BITS)[int(index.rstrip("]"))] = value
        else:
            table[name] = value
    return dict(sorted(table.items()))


def write_codes(path, params, results):
    noise = ", ".join(f"{name} {source}" for name, source in params.noise_source.items())
    lines = [
        "# Codes and flags that training must return at this corner. [CHANNEL.probability] gives the chance that",
        "# noise moves a code by more than one step or changes a flag, and marginal lists those above 1 %.",
        f'corner = "{params.corner}"',
        f'params = "{params.path}"',
        f"slicer_noise_mv = {toml_value(params.slicer_noise_mv)}",
        f"dqs_noise_mv = {toml_value(params.dqs_noise_mv)}",
        f'noise = "{noise}"',
    ]
    for name, result in results.items():
        codes, flags = codes_table(result)
        lines += ["", f"[{name}]"] + [f"{key} = {toml_value(value)}" for key, value in codes.items()]
        lines += ["", f"[{name}.flags]"] + [f"{key} = {toml_value(value)}" for key, value in flags.items()]
        lines += ["", f"[{name}.probability]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in probability_table(result.probability).items()]
        lines.append(f"marginal = {toml_value(result.marginal())}")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="training-aware statistical eye")
    parser.add_argument("params")
    parser.add_argument("--channel", choices=("long", "short", "both"), default="both")
    parser.add_argument("--out", required=True)
    parser.add_argument("--label", help="run named in the plot titles (default: the parameter file's name)")
    parser.add_argument("--draws", type=int, default=training.DRAWS,
                        help="Monte Carlo draws for the probability that noise moves a code")
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
    except ParamsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    names = ("long", "short") if args.channel == "both" else (args.channel,)
    results = {}
    for name in names:
        try:
            figures, results[name] = run_channel(params, name, out, draws=args.draws, label=args.label)
        except ValueError as error:
            print(f"error: {name} channel: {error}", file=sys.stderr)
            return 1
        for key, value in figures.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")

    trims = results[names[0]].trims
    for edge in EDGES:
        print(f"trim_{edge} = {trims[edge][LANE_BIT].code}")
        print(f"residual_{edge}_mv = {trims[edge][LANE_BIT].residual_mv:.4g}")
    print(f"trim_dqs = {trims['dqs'].code}")
    print(f"residual_dqs_mv = {trims['dqs'].residual_mv:.4g}")
    write_codes(out / "codes.toml", params, results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
