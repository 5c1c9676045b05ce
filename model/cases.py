"""Case files for the logic bench: a byte's figures and the outcome that training must reach on them."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import eyescan, pulse, training
from model.params import BITS, DESKEW_CODES, DESKEW_RESET, EDGES, LANE_BIT, STROBE_CODES, ParamsError, load

CORNER_SEED = 1
PULSE_DECIMATION = 4
TRIM_FLAGS = {"": 0, "low": 1, "high": 2}
SCAN_POINTS = DESKEW_CODES * training.VREF_CODES
RANDOM_SHORT = 20


@dataclass(frozen=True)
class Field:
    name: str
    count: int | None      # None: any number of values
    kind: str              # word, int, float, bool, flag, stuck, scan
    required: bool = True
    minimum: int = 0


FIELDS = [
    Field("case", 1, "word"),
    Field("channel", 1, "word"),
    Field("seed", 1, "int"),
    Field("ui_ps", 1, "float"),
    Field("gain", 1, "float"),
    Field("vref_taps_v", training.VREF_CODES, "float"),
    Field("offset_even_mv", BITS, "float"),
    Field("offset_odd_mv", BITS, "float"),
    Field("slicer_trim_step_mv", 1, "float"),
    Field("slicer_noise_mv", 1, "float"),
    Field("stuck_even", BITS, "stuck"),
    Field("stuck_odd", BITS, "stuck"),
    Field("dqs_offset_mv", 1, "float"),
    Field("dqs_trim_step_mv", 1, "float"),
    Field("dqs_noise_mv", 1, "float"),
    Field("dqs_dead", 1, "bool"),
    Field("dqs_shift_even_ps", training.TRIM_CODES, "float"),
    Field("dqs_shift_odd_ps", training.TRIM_CODES, "float"),
    Field("strobe_even_ps", STROBE_CODES, "float"),
    Field("strobe_odd_ps", STROBE_CODES, "float"),
    Field("deskew_even_ps", DESKEW_CODES, "float"),
    Field("deskew_odd_ps", DESKEW_CODES, "float"),
    Field("duty_step_ps", 1, "float"),
    Field("dq_delay_ps", 1, "float"),
    Field("skew_ps", BITS, "float"),
    Field("duty_error_ps", BITS, "float"),
    Field("dead", BITS, "bool"),
    Field("rj_ps", 1, "float"),
    Field("pulse_t0_ps", 1, "float"),
    Field("pulse_step_ps", 1, "float"),
    Field("pulse_v", None, "float", minimum=2),
    Field("expect_trim_even", BITS, "int"),
    Field("expect_trim_odd", BITS, "int"),
    Field("expect_trim_even_flag", BITS, "flag"),
    Field("expect_trim_odd_flag", BITS, "flag"),
    Field("expect_trim_dqs", 1, "int"),
    Field("expect_trim_dqs_flag", 1, "flag"),
    Field("expect_strobe", 1, "int"),
    Field("expect_vref", 1, "int"),
    Field("expect_deskew", BITS, "int"),
    Field("expect_duty", BITS, "int"),
    Field("expect_dead", BITS, "bool"),
    Field("expect_clipped", BITS, "bool"),
    Field("expect_edge", BITS, "bool"),
    Field("expect_phase", BITS, "bool"),
    Field("expect_duty_clipped", BITS, "bool"),
    Field("expect_timing_error", 1, "bool"),
    Field("expect_fallback", 1, "bool"),
    Field("expect_vref_error", 1, "bool"),
    Field("expect_timeout", 1, "bool"),
    Field("marginal", None, "word"),
    Field("expect_scan_bit", 1, "int", required=False),
    Field("expect_scan", SCAN_POINTS, "scan", required=False),
]
BY_NAME = {field.name: field for field in FIELDS}
ALLOWED = {"bool": (0, 1), "flag": (0, 1, 2), "stuck": (-1, 0, 1), "scan": (-1, 0, 1)}


class CaseError(ValueError):
    pass


# Writing

def bits(values):
    return [int(bool(value)) for value in values]


def describe(name, channel, params, pulses, result, scan=None, seed=CORNER_SEED):
    """Values of every field of a case, in file order; scan is the eye scan's expected reading (eyescan.classify)."""
    timing = result.timing
    combined = pulses.through + sum(pulses.aggressors)
    samples = combined[::PULSE_DECIMATION]
    residual = params.dqs_offset_mv + (np.arange(training.TRIM_CODES) - training.TRIM_ZERO) * params.dqs_trim_step_mv
    shifts = np.array([pulses.strobe_shift(r * 1e-3) for r in residual]) * 1e12

    values = {
        "case": name,
        "channel": channel,
        "seed": seed,
        "ui_ps": pulses.ui * 1e12,
        "gain": pulses.gain,
        "vref_taps_v": params.vref_taps_v,
        "offset_even_mv": params.even_offset_mv,
        "offset_odd_mv": params.odd_offset_mv,
        "slicer_trim_step_mv": params.slicer_trim_step_mv,
        "slicer_noise_mv": params.slicer_noise_mv,
        "stuck_even": params.stuck_even,
        "stuck_odd": params.stuck_odd,
        "dqs_offset_mv": params.dqs_offset_mv,
        "dqs_trim_step_mv": params.dqs_trim_step_mv,
        "dqs_noise_mv": params.dqs_noise_mv,
        "dqs_dead": int(params.dqs_dead),
        "dqs_shift_even_ps": shifts[:, 0],
        "dqs_shift_odd_ps": shifts[:, 1],
        "strobe_even_ps": params.strobe_even_ps,
        "strobe_odd_ps": params.strobe_odd_ps,
        "deskew_even_ps": params.deskew_even_ps,
        "deskew_odd_ps": params.deskew_odd_ps,
        "duty_step_ps": params.duty_step_ps,
        "dq_delay_ps": params.dq_delay_ps,
        "skew_ps": params.skew_ps,
        "duty_error_ps": params.duty_error_ps,
        "dead": bits(params.dead),
        "rj_ps": params.rj_ps,
        "pulse_t0_ps": -pulses.origin * pulses.dt * 1e12,
        "pulse_step_ps": PULSE_DECIMATION * pulses.dt * 1e12,
        "pulse_v": samples,
        "expect_trim_even": [trim.code for trim in result.trims["even"]],
        "expect_trim_odd": [trim.code for trim in result.trims["odd"]],
        "expect_trim_even_flag": [TRIM_FLAGS[trim.flag] for trim in result.trims["even"]],
        "expect_trim_odd_flag": [TRIM_FLAGS[trim.flag] for trim in result.trims["odd"]],
        "expect_trim_dqs": result.trims["dqs"].code,
        "expect_trim_dqs_flag": TRIM_FLAGS[result.trims["dqs"].flag],
        "expect_strobe": timing.strobe,
        "expect_vref": result.vref,
        "expect_deskew": timing.deskew,
        "expect_duty": result.duty,
        "expect_dead": bits(timing.dead),
        "expect_clipped": bits(timing.clipped),
        "expect_edge": bits(timing.edge),
        "expect_phase": bits(result.phase_flag),
        "expect_duty_clipped": bits(result.duty_clipped),
        "expect_timing_error": int(timing.error),
        "expect_fallback": int(result.fallback),
        "expect_vref_error": int(result.vref_error),
        "expect_timeout": int(result.timeout),
        "marginal": result.marginal(),
    }
    if scan is not None and not (timing.error or result.timeout):
        values["expect_scan_bit"] = LANE_BIT
        values["expect_scan"] = scan.ravel()
    return values


def format_value(value, kind):
    if kind == "word":
        return str(value)
    if kind == "float":
        return f"{float(value):.6g}"
    return str(int(value))


def write_case(path, values, command):
    lines = [f"# Logic case {values['case']}, generated by {command}; not to be edited by hand",
             "# expect_scan is row-major, one row of 128 vref codes per deskew code"]
    for field in FIELDS:
        if field.name not in values:
            continue
        data = values[field.name]
        if isinstance(data, (str, int, float, np.integer, np.floating)):
            data = [data]
        lines.append(" ".join([field.name] + [format_value(value, field.kind) for value in data]))
    Path(path).write_text("\n".join(lines) + "\n")


# Reading

def parse(word, kind, where):
    if kind == "word":
        return word
    try:
        value = float(word) if kind == "float" else int(word)
    except ValueError:
        raise CaseError(f"{where}: {word!r} is not a {'number' if kind == 'float' else 'whole number'}") from None
    if kind == "float" and not np.isfinite(value):
        raise CaseError(f"{where}: {word!r} is not finite")
    if kind in ALLOWED and value not in ALLOWED[kind]:
        raise CaseError(f"{where}: {value} is not one of {ALLOWED[kind]}")
    return value


def read_case(path):
    """Values of every field of a case file, checked against the format. Single values come back as scalars."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: {error}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name, data = words[0], words[1:]
        where = f"{path}:{number}: {name}"
        field = BY_NAME.get(name)
        if field is None:
            raise CaseError(f"{where}: unknown name")
        if name in values:
            raise CaseError(f"{where}: given twice")
        if field.count is not None and len(data) != field.count:
            raise CaseError(f"{where}: {len(data)} values, {field.count} expected")
        if field.count is None and len(data) < field.minimum:
            raise CaseError(f"{where}: at least {field.minimum} values expected")
        parsed = [parse(word, field.kind, where) for word in data]
        values[name] = parsed[0] if field.count == 1 else parsed

    missing = [field.name for field in FIELDS if field.required and field.name not in values]
    if missing:
        raise CaseError(f"{path}: missing {', '.join(missing)}")
    if ("expect_scan" in values) != ("expect_scan_bit" in values):
        raise CaseError(f"{path}: expect_scan and expect_scan_bit go together")
    if values["channel"] not in ("long", "short"):
        raise CaseError(f"{path}: channel must be long or short")
    return values


# Standard set

@dataclass(frozen=True)
class Case:
    name: str
    channel: str
    changes: dict
    delay_scale: float = 1.0


def scaled_delays(params, scale):
    """Delay tables stretched about code 0 of the strobe and code 32 of deskew, for a slower or faster byte."""
    base = float(params.strobe_ps(0, "even"))
    middle = {edge: float(params.deskew_ps(DESKEW_RESET, edge)) for edge in EDGES}
    return replace(params,
                   strobe_even_ps=base + (np.asarray(params.strobe_even_ps) - base) * scale,
                   strobe_odd_ps=base + (np.asarray(params.strobe_odd_ps) - base) * scale,
                   deskew_even_ps=middle["even"] + (np.asarray(params.deskew_even_ps) - middle["even"]) * scale,
                   deskew_odd_ps=middle["odd"] + (np.asarray(params.deskew_odd_ps) - middle["odd"]) * scale,
                   duty_step_ps=params.duty_step_ps * scale)


def per_bit(default, **bits_changed):
    values = np.full(BITS, default, dtype=float)
    for key, value in bits_changed.items():
        values[int(key[1:])] = value
    return values


def random_byte(seed):
    rng = np.random.default_rng(seed)
    return {
        "even_offset_mv": np.round(rng.normal(0.0, 25.0, BITS).clip(-90, 90), 1),
        "odd_offset_mv": np.round(rng.normal(0.0, 25.0, BITS).clip(-90, 90), 1),
        "dqs_offset_mv": float(np.round(rng.normal(0.0, 8.0), 1)),
        "skew_ps": np.round(rng.uniform(-80.0, 80.0, BITS), 1),
        "duty_error_ps": np.round(rng.uniform(-15.0, 15.0, BITS), 1),
    }


def stuck(bit, value):
    return [value if b == bit else -1 for b in range(BITS)]


def standard_cases():
    return [
        Case("healthy_long", "long", {}),
        Case("healthy_short", "short", {}),
        Case("offset_positive", "long", {"even_offset_mv": per_bit(0.0, b2=140.0),
                                         "odd_offset_mv": per_bit(0.0, b6=135.0)}),
        Case("offset_negative", "long", {"even_offset_mv": per_bit(0.0, b1=-130.0),
                                         "odd_offset_mv": per_bit(0.0, b5=-140.0)}),
        Case("skew_late", "long", {"skew_ps": per_bit(0.0, b3=220.0)}),
        Case("skew_early", "long", {"skew_ps": per_bit(0.0, b4=-220.0)}),
        Case("duty_error", "long", {"duty_error_ps": per_bit(0.0, b1=70.0, b5=-60.0)}),
        Case("ui_off", "long", {"skew_ps": per_bit(0.0, b7=300.0)}),
        Case("stuck_slicer", "long", {"stuck_even": stuck(4, 1)}),
        Case("dead_dq", "long", {"dead": [b == 6 for b in range(BITS)]}),
        Case("dead_dqs", "long", {"dqs_dead": True, "dqs_offset_mv": 9.0, "even_offset_mv": per_bit(0.0, b0=60.0),
                                  "odd_offset_mv": per_bit(0.0, b0=-60.0)}),
        Case("dqs_offset_beyond_trim", "long", {"dqs_offset_mv": 35.0}),
        Case("windows_apart", "long", {"skew_ps": per_bit(0.0, b3=100.0), "duty_error_ps": per_bit(0.0, b3=-200.0)}),
        Case("random_long_1", "long", random_byte(1)),
    ] + [Case(f"random_short_{seed}", "short", random_byte(seed)) for seed in range(1, RANDOM_SHORT + 1)] + [
        # The example's coarse unit is 40 ps, and the ss and ff units are about 66 and 34 ps
        Case("slow_long", "long", {}, delay_scale=66 / 40),
        Case("fast_short", "short", {}, delay_scale=34 / 40),
    ]


def make_case(params_path, case, seed, out, draws, command):
    params = replace(load(params_path), **case.changes)
    if case.delay_scale != 1.0:
        params = scaled_delays(params, case.delay_scale)
    pulses = pulse.build(params, case.channel)
    result, decisions = training.train(params, pulses, case.channel, draws=draws)
    scan = None
    if not (result.timing.error or result.timeout):
        scan = eyescan.classify(*eyescan.reading_bounds(params, pulses, decisions, result))
    path = Path(out) / f"{case.name}.txt"
    write_case(path, describe(case.name, case.channel, params, pulses, result, scan, seed), command)
    read_case(path)
    return case.name, result.marginal()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.cases", description="logic bench case files")
    parser.add_argument("params")
    parser.add_argument("--out", required=True)
    parser.add_argument("--draws", type=int, default=training.DRAWS)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        load(args.params)
    except ParamsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = f"python3 -m model.cases {args.params} --out {args.out} --draws {args.draws}"
    jobs = [(args.params, case, seed, out, args.draws, command) for seed, case in enumerate(standard_cases(), 1)]
    try:
        with ProcessPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            for name, marginal in pool.map(make_case, *zip(*jobs)):
                print(f"{name}: marginal {' '.join(marginal) or 'none'}")
    except (ParamsError, CaseError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
