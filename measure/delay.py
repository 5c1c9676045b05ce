"""Delay tables of the strobe and deskew lines, composed from tap, tree and interpolator timings."""

import argparse
import math
import os
import sys

import numpy as np

from measure.waveform import WaveformError, read_wrdata

WEIGHTS = 8
LINES = {"strobe": 32, "deskew": 8}
EDGES = ("rise", "fall")

# Both tables are given against a reference code, as the model adds them to its own path delay
REFERENCE_CODE = {"strobe": 0, "deskew": 32}

USES = ("input", "check", "both", "none")


class DelayError(ValueError):
    pass


# Code mapping

def gray(value):
    return value ^ (value >> 1)


def position_of(code):
    """Coarse position k and odd-input weight of a code c = 8k + f."""
    if code < 0:
        raise DelayError(f"code {code} is negative")
    k, f = divmod(code, WEIGHTS)
    return k, (WEIGHTS - f if k % 2 else f)


def trees_of(k):
    """Taps that the even and odd trees select at coarse position k."""
    return (k, k + 1) if k % 2 == 0 else (k + 1, k)


def leaf_of(tap):
    return tap // 2


def select_bits(tap, width):
    """Gray select of the tree leaf that carries tap, least significant bit first."""
    value = gray(leaf_of(tap))
    return [(value >> i) & 1 for i in range(width)]


# Edge times

def transitions(t, v, level, band):
    """Times where v passes level, counted only when it moves from one side of the band to the other.

    A move out of the band on the side where it began is no transition, so an idle level of zero
    (the pad difference between bursts) adds none. The time is the last crossing of level before the
    band is left.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    side = np.where(v > level + band, 1, np.where(v < level - band, -1, 0))
    known = np.flatnonzero(side)
    if len(known) < 2:
        return np.array([])
    filled = side[known]
    changes = known[1:][filled[1:] != filled[:-1]]
    above = v >= level
    crossing = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) and not len(crossing):
        raise DelayError("a band change without a crossing")
    times = []
    for index in changes:
        position = np.searchsorted(crossing, index, side="left") - 1
        if position < 0:
            raise DelayError(f"no crossing of {level} ahead of the change at {t[index]:.4g} s")
        i = crossing[position]
        times.append(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return np.array(times)


def pad_edges(t, difference, periods, band=0.05):
    """Edges of the second and later pulses at the pad, from a burst that starts at zero difference.

    Returns rise and fall times of pulses 2..periods. The first pulse leaves zero difference upward and
    the postamble returns to it, so a burst of n periods makes 2n - 1 transitions through the band.
    """
    found = transitions(t, difference, 0.0, band)
    if len(found) != 2 * periods - 1:
        raise DelayError(f"pad difference makes {len(found)} transitions, a burst of {periods} periods "
                         f"makes {2 * periods - 1}")
    return {"rise": found[1::2], "fall": found[2::2]}


def node_edges(t, v, periods, vdd):
    """Rise and fall times of pulses 2..periods at a CMOS node, and its count of transitions.

    The node's first transition in the burst follows DQS_t's first rise, whatever the node's polarity.
    A node that did not make exactly two transitions a period gives no times.
    """
    found = transitions(t, v, vdd / 2, 0.1 * vdd)
    if len(found) != 2 * periods:
        return None, len(found)
    return {"rise": found[2::2], "fall": found[3::2]}, len(found)


# Deck manifests

def parse_manifest(path):
    """Bursts and probes of one deck from its manifest.

    Lines: "probe NAME NODE [NODE]" (timed, two rails averaged), "count NAME NODE PER_PERIOD"
    (transitions counted), and "burst name=.. start=.. stop=.. periods=.. LINE=K,W,USE ..." with
    USE one of input, check, both or none, and for a code step "LINE_after=K,W" and "change=..".
    """
    probes = {}
    counts = {}
    bursts = []
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DelayError(f"{path}: {error.strerror}") from error
    for fields in lines:
        kind = fields[0]
        if kind == "probe" and len(fields) in (3, 4):
            probes[fields[1]] = fields[2:]
        elif kind == "count" and len(fields) == 4 and fields[3] in ("1", "2"):
            counts[fields[1]] = (fields[2], int(fields[3]))
        elif kind == "burst":
            burst = {"settings": {}, "after": {}}
            for field in fields[1:]:
                key, _, value = field.partition("=")
                if not value:
                    raise DelayError(f"{path}: cannot read {field!r}")
                if key in LINES:
                    parts = value.split(",")
                    if len(parts) != 3 or parts[2] not in USES:
                        raise DelayError(f"{path}: setting {field!r} is not K,W,USE")
                    burst["settings"][key] = (int(parts[0]), int(parts[1]), parts[2])
                elif key.endswith("_after") and key[:-6] in LINES:
                    k, w = (int(part) for part in value.split(","))
                    burst["after"][key[:-6]] = (k, w)
                elif key in ("start", "stop", "change"):
                    burst[key] = float(value)
                elif key == "periods":
                    burst[key] = int(value)
                elif key == "name":
                    burst[key] = value
                else:
                    raise DelayError(f"{path}: unknown field {field!r}")
            for key in ("name", "start", "stop", "periods"):
                if key not in burst:
                    raise DelayError(f"{path}: burst without {key}")
            bursts.append(burst)
        else:
            raise DelayError(f"{path}: cannot read line {' '.join(fields)!r}")
    if not bursts:
        raise DelayError(f"{path}: no bursts")
    for name in ("pad_t", "pad_c"):
        if name not in probes:
            raise DelayError(f"{path}: no probe {name}")
    return probes, counts, bursts


def time_deck(folder, vdd):
    """Edge times of every probe in every burst of one deck, against the pad's edges, in ps."""
    probes, counts, bursts = parse_manifest(os.path.join(folder, "manifest.txt"))
    nodes = sorted({node for group in probes.values() for node in group}
                   | {node for node, _ in counts.values()})
    try:
        waves = read_wrdata(os.path.join(folder, "waves.txt"), nodes)
    except WaveformError as error:
        raise DelayError(str(error)) from error
    t = waves["time"]
    timed = []
    for burst in bursts:
        inside = (t >= burst["start"]) & (t < burst["stop"])
        if inside.sum() < 10:
            raise DelayError(f"{folder}: burst {burst['name']} lies outside the waveform")
        window = t[inside]
        difference = waves[probes["pad_t"][0]][inside] - waves[probes["pad_c"][0]][inside]
        pad = pad_edges(window, difference, burst["periods"])
        record = dict(burst, edges={}, pulses={}, transitions={})
        for name, group in probes.items():
            if name in ("pad_t", "pad_c"):
                continue
            try:
                found, made = zip(*(node_edges(window, waves[node][inside], burst["periods"], vdd)
                                    for node in group))
            except DelayError as error:
                raise DelayError(f"{folder}: burst {burst['name']}, probe {name}: {error}") from error
            record["transitions"][name] = made
            if any(edges is None for edges in found):
                continue
            record["edges"][name] = {
                edge: (np.mean([edges[edge] for edges in found], axis=0) - pad[edge]) * 1e12
                for edge in EDGES}
        for name, (node, per_period) in counts.items():
            found = transitions(window, waves[node][inside], vdd / 2, 0.1 * vdd)
            record["pulses"][name] = len(found) / per_period
        timed.append(record)
    return timed


# Composition

def settled(record, probe, edge):
    """Delay of the last pulse of a burst at a probe, in ps."""
    if probe not in record["edges"]:
        made = record.get("transitions", {}).get(probe, "no")
        raise DelayError(f"burst {record['name']}: probe {probe} made {made} transitions, "
                         f"{2 * record['periods']} expected")
    return float(record["edges"][probe][edge][-1])


def line_delay(record, line, probe, edge):
    """Delay at a probe of a line, from the pad (strobe) or from the line's own input (deskew)."""
    delay = settled(record, f"{line}_{probe}", edge)
    if line == "deskew":
        delay -= settled(record, "strobe_out", edge)
    return delay


def tap_times(records, line, edge):
    """Tap delays from the bursts in which every tap of the line moved, averaged."""
    taps = LINES[line] + 1
    names = [f"{line}_tap_{k}" for k in range(taps)]
    rows = [[line_delay(record, line, f"tap_{k}", edge) for k in range(taps)]
            for record in records if line in record["settings"]
            and all(name in record["edges"] for name in names)]
    if not rows:
        raise DelayError(f"no burst moves every tap of the {line} line")
    return np.mean(rows, axis=0)


def path_model(observations, width):
    """Tree and interpolator path delay of one side against its Gray select bits.

    With observations that fix every bit the model is base + sum of bit delays, otherwise the mean.
    """
    if not observations:
        raise DelayError("no full-weight burst on this side")
    bits = np.array([[1.0] + select_bits(tap, width) for tap, _ in observations])
    values = np.array([value for _, value in observations])
    if np.linalg.matrix_rank(bits) == width + 1:
        coefficients = np.linalg.lstsq(bits, values, rcond=None)[0]
        return lambda tap: float(np.dot([1.0] + select_bits(tap, width), coefficients))
    mean = float(values.mean())
    return lambda tap: mean


def fractions(curve, k):
    """Fraction of the way from tap k to tap k + 1 at steps f = 0..8 of position k.

    curve[w] is the output delay at odd-input weight w. At even k the even input carries tap k, and at
    odd k the odd input does, so the weight counts down there.
    """
    curve = np.asarray(curve, dtype=float)
    span = curve[WEIGHTS] - curve[0]
    if len(curve) != WEIGHTS + 1 or not np.isfinite(span) or abs(span) < 1e-3:
        raise DelayError(f"interpolator curve at position {k} has no span")
    toward_odd = (curve - curve[0]) / span
    return toward_odd if k % 2 == 0 else 1.0 - toward_odd[::-1]


def compose(taps, paths, curves):
    """Delay of every code from tap delays, side path models and interpolator curves.

    taps: delays of taps 0..K. paths: {"even": f(tap), "odd": f(tap)}. curves: {k: nine output delays}.
    Fractions between measured positions are interpolated linearly in k.
    """
    count = len(taps) - 1
    if not curves:
        raise DelayError("no interpolator curve")
    ends = np.array([taps[k] + paths["even" if k % 2 == 0 else "odd"](k) for k in range(count + 1)])
    measured = sorted(curves)
    table = np.array([fractions(curves[k], k) for k in measured])
    delays = []
    for k in range(count):
        shape = np.array([np.interp(k, measured, table[:, f]) for f in range(WEIGHTS)])
        delays.extend(ends[k] + shape * (ends[k + 1] - ends[k]))
    return np.array(delays), np.diff(ends)


def line_tables(records, line, widths):
    """Composed delays of every code of a line on both edges, with the span of every position."""
    count = LINES[line]
    inputs = [record for record in records
              if record["settings"].get(line, (0, 0, ""))[2] in ("input", "both")]
    tables, spans = {}, {}
    for edge in EDGES:
        taps = tap_times(inputs, line, edge)
        sides = {"even": [], "odd": []}
        curves = {}
        for record in inputs:
            k, w, _ = record["settings"][line]
            out = line_delay(record, line, "out", edge)
            curves.setdefault(k, {})[w] = out
            if w in (0, WEIGHTS):
                side = "even" if w == 0 else "odd"
                tap = trees_of(k)[0 if side == "even" else 1]
                start = line_delay(record, line, f"tap_{tap}", edge)
                sides[side].append((tap, out - start))
        paths = {side: path_model(sides[side], widths[side]) for side in sides}
        full = {k: [curve[w] for w in range(WEIGHTS + 1)] for k, curve in curves.items()
                if len(curve) == WEIGHTS + 1}
        delays, position_spans = compose(taps, paths, full)
        if len(delays) != WEIGHTS * count:
            raise DelayError(f"{line} table has {len(delays)} codes")
        tables[edge] = delays - delays[REFERENCE_CODE[line]]
        spans[edge] = position_spans
    return tables, spans


# Checks

def steps(tables):
    """Largest and smallest step between adjacent codes over both edges."""
    differences = np.concatenate([np.diff(tables[edge]) for edge in EDGES])
    return float(differences.max()), float(differences.min())


def delay_range(tables):
    """Last code less first, the smaller of the two edges."""
    return float(min(tables[edge][-1] - tables[edge][0] for edge in EDGES))


def agreement(records, line, tables):
    """Worst difference, composed less measured, over the whole codes of a line on both edges."""
    worst = None
    count = 0
    for record in records:
        setting = record["settings"].get(line)
        if not setting or setting[2] not in ("check", "both"):
            continue
        k, w, _ = setting
        code = WEIGHTS * k + (WEIGHTS - w if k % 2 else w)
        if code >= WEIGHTS * LINES[line] or (k % 2 and w == 0):
            raise DelayError(f"{line} check burst {record['name']} is no code")
        reference = [r for r in records if r["settings"].get(line, (None, None, ""))[:2]
                     == position_of(REFERENCE_CODE[line]) and r["settings"][line][2] in ("input", "both")]
        if not reference:
            raise DelayError(f"no input burst at the {line} reference code")
        for edge in EDGES:
            measured = (line_delay(record, line, "out", edge)
                        - line_delay(reference[0], line, "out", edge))
            error = float(tables[edge][code] - measured)
            if worst is None or abs(error) > abs(worst):
                worst = error
        count += 1
    if worst is None:
        raise DelayError(f"no whole {line} code was timed")
    return worst, count


def settled_code(records, line, setting, tables, edge):
    """Delay of a line at a setting with its codes set while idle: a burst at that setting, or the
    composed table placed by the burst at the reference code."""
    for record in records:
        if record["settings"].get(line, (None, None))[:2] == tuple(setting) and not record["after"]:
            return line_delay(record, line, "out", edge)
    reference = [r for r in records if r["settings"].get(line, (None, None))[:2]
                 == position_of(REFERENCE_CODE[line]) and not r["after"]]
    if not reference:
        raise DelayError(f"no burst at the {line} reference code")
    k, w = setting
    code = WEIGHTS * k + (WEIGHTS - w if k % 2 else w)
    return line_delay(reference[0], line, "out", edge) + float(tables[edge][code])


def step_in_flight(record, line, before, after):
    """Worst excess of any timed edge beyond the delays of the codes before and after a step, in ps.

    before and after are {edge: delay} with the codes set while the line was idle. An edge that
    moves by more than the step between them, during or after the step, counts its excess.
    """
    worst = 0.0
    for edge in EDGES:
        delays = record["edges"][f"{line}_out"][edge]
        if line == "deskew":
            delays = delays - record["edges"]["strobe_out"][edge]
        low, high = min(before[edge], after[edge]), max(before[edge], after[edge])
        worst = max(worst, float(np.max(np.maximum(low - delays, delays - high))))
    return worst


def pulses_lost(records, probes):
    """Pulses lost or added against those sent, summed over bursts and probes, and the bursts with any."""
    lost, bursts = 0, 0
    for record in records:
        missing = 0
        for probe in probes:
            if probe not in record["pulses"]:
                raise DelayError(f"burst {record['name']}: no probe {probe}")
            missing += abs(record["periods"] - record["pulses"][probe])
        lost += missing
        bursts += missing != 0
    return lost, bursts


# Command line

def load(folders, vdd):
    records = []
    for folder in folders:
        records.extend(time_deck(folder, vdd))
    return records


def print_tables(tables, line):
    for edge in EDGES:
        print(f"table {line}_{edge} " + " ".join(f"{value:.3f}" for value in tables[edge]))


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise DelayError(f"{name} is not a number")
    print(f"{name} = {value:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("tables", "bench"))
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    widths = {"strobe": {"even": 5, "odd": 4}, "deskew": {"even": 3, "odd": 2}}

    try:
        records = load(args.folders, args.vdd)
        results = {line: line_tables(records, line, widths[line]) for line in LINES}
        for line in LINES:
            print_tables(results[line][0], line)
        if args.mode == "tables":
            return 0

        worst = 0.0
        for line in LINES:
            tables, spans = results[line]
            for edge in EDGES:
                for k, span in enumerate(spans[edge]):
                    figure(f"{line}_span_{k:02d}_{edge}_ps", span)
            largest, smallest = steps(tables)
            figure(f"{line}_range_ps", delay_range(tables))
            figure(f"{line}_step_max_ps", largest)
            figure(f"{line}_step_min_ps", smallest)
            error, count = agreement(records, line, tables)
            figure(f"{line}_composition_error_ps", error)
            figure(f"{line}_whole_codes", count)
            worst = max(worst, abs(error))
        figure("composition_error_ps", worst)

        stepped = [record for record in records if record["after"]]
        if not stepped:
            raise DelayError("no burst steps a code with edges in flight")
        for record in stepped:
            for line in record["after"]:
                codes = [record["settings"][line][:2], record["after"][line]]
                before, after = ({edge: settled_code(records, line, setting, results[line][0], edge)
                                  for edge in EDGES} for setting in codes)
                figure(f"{line}_code_step_excess_ps", step_in_flight(record, line, before, after))
        lost, _ = pulses_lost(stepped, ["strobe_out", "deskew_out", "divider"])
        figure("code_step_pulses_lost", lost)
        lost, bursts = pulses_lost(records, ["even", "odd"])
        figure("slicer_clock_pulses_lost", lost)
        figure("bursts_losing_pulses", bursts)
        figure("bursts", len(records))
    except DelayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
