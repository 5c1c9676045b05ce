"""Delay tables of the strobe and deskew lines, every code timed on its own edges."""

import argparse
import math
import os
import sys

import numpy as np

from measure.waveform import WaveformError, read_wrdata

WEIGHTS = 8
CODES = {"strobe": 256, "deskew": 64}
EDGES = ("rise", "fall")

# The code latches take a new code within this time of the change at the ports, once they are open
LATCH_S = 0.25e-9

# An untimed copy of a deck's first burst must time within this of the burst itself. Settled
# identical bursts agree to well under 0.1 ps, and a deck whose bias or rails were still moving
# differed by 4.7 ps at ss.
FIRST_BURST_TOLERANCE_PS = 1.0

# Positions whose nine weights build the composed table, in the delay bench as in the model bench
TABLE_POSITIONS = {"strobe": (0, 15), "deskew": (0, 3)}


class DelayError(ValueError):
    pass


# Code mapping

def position_of(code):
    """Coarse position k and odd-input weight w of a code c = 8k + f."""
    if code < 0:
        raise DelayError(f"code {code} is negative")
    k, f = divmod(code, WEIGHTS)
    return k, (WEIGHTS - f if k % 2 else f)


def code_of(k, w):
    """Code at position k and odd-input weight w; weight 0 at an odd k is the next position's first code."""
    return WEIGHTS * k + (WEIGHTS - w if k % 2 else w)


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
    times = []
    for index in changes:
        position = np.searchsorted(crossing, index, side="left") - 1
        if position < 0:
            raise DelayError(f"no crossing of {level} ahead of the change at {t[index]:.4g} s")
        i = crossing[position]
        times.append(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return np.array(times)


def reference_edges(t, v, periods, kind, vdd):
    """Rise and fall times of every pulse of a burst at its reference, nan where it has none.

    A pad difference starts and ends at zero, so its first rise is no crossing and a burst of n
    periods makes 2n - 1 transitions. An input node makes 2n.
    """
    if kind == "pad":
        found = transitions(t, v, 0.0, 0.05)
        if len(found) != 2 * periods - 1:
            raise DelayError(f"pad difference makes {len(found)} transitions, a burst of {periods} "
                             f"periods makes {2 * periods - 1}")
        return {"rise": np.concatenate([[np.nan], found[1::2]]), "fall": found[0::2]}
    edges = node_edges(t, v, periods, vdd)
    if edges is None:
        raise DelayError(f"the input makes no {2 * periods} transitions")
    return edges


def node_edges(t, v, periods, vdd):
    """Rise and fall times of every pulse at a CMOS node, or None unless it made two transitions a period.

    "rise" is the edge that follows the reference's rise, whatever the node's polarity. The first pulses
    of a burst are the narrowest and no timed edge belongs to them. A node that lost one pulse, or the
    low phase between them, made one pair of transitions fewer, and it gives nan for both.
    """
    found = transitions(t, v, vdd / 2, 0.1 * vdd)
    if len(found) == 2 * periods - 2 and periods > 2:
        found = np.concatenate([[np.nan] * 4, found[2:]])
    if len(found) != 2 * periods:
        return None
    return {"rise": found[0::2], "fall": found[1::2]}


def count(t, v, vdd):
    return len(transitions(t, v, vdd / 2, 0.1 * vdd))


# Deck manifests

def _number(path, field, value, kind=float):
    try:
        return kind(value)
    except ValueError:
        raise DelayError(f"{path}: {field} is not a number: {value!r}") from None


def _fields(path, words):
    fields = {}
    for word in words:
        key, _, value = word.partition("=")
        if not value:
            raise DelayError(f"{path}: cannot read {word!r}")
        fields[key] = value
    return fields


def parse_manifest(path):
    """Probes and bursts of one deck.

    Lines: "reference pad NODE_T NODE_C" or "reference input NODE", "input NAME NODE [NODE]" (the
    line's input, whose low phase opens the code latches), "probe NAME NODE [NODE]" (two rails
    averaged), "roots PROBE NODE ...", "count NAME NODE PER_PERIOD", "tap LINE K NODE", and per burst
    "burst name=.. window=.. end=.. periods=.. settled=.. deskew=.. untimed=0|1" (settled: the first pulse
    that may be timed) followed by its
    "code burst=.. line=.. code=.. change=.. next=.." and "step burst=.. line=.. from=.. to=.. change=..".
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DelayError(f"{path}: {error.strerror}") from error
    deck = {"reference": None, "input": None, "probes": {}, "roots": {}, "counts": {}, "taps": {},
            "bursts": []}
    bursts = {}
    for words in lines:
        kind = words[0]
        if kind == "reference" and len(words) in (3, 4):
            deck["reference"] = (words[1], words[2:])
            if (words[1], len(words)) not in (("pad", 4), ("input", 3)):
                raise DelayError(f"{path}: cannot read reference {' '.join(words[1:])!r}")
        elif kind == "input" and len(words) in (3, 4):
            deck["input"] = words[2:]
        elif kind == "probe" and len(words) in (3, 4):
            deck["probes"][words[1]] = words[2:]
        elif kind == "roots" and len(words) >= 3:
            deck["roots"][words[1]] = words[2:]
        elif kind == "count" and len(words) == 4 and words[3] in ("1", "2"):
            deck["counts"][words[1]] = (words[2], int(words[3]))
        elif kind == "tap" and len(words) == 4:
            deck["taps"].setdefault(words[1], {})[_number(path, "tap", words[2], int)] = words[3]
        elif kind == "burst":
            fields = _fields(path, words[1:])
            for key in ("name", "window", "end", "periods", "settled", "deskew", "untimed"):
                if key not in fields:
                    raise DelayError(f"{path}: burst without {key}")
            burst = {"name": fields["name"], "window": _number(path, "window", fields["window"]),
                     "end": _number(path, "end", fields["end"]),
                     "periods": _number(path, "periods", fields["periods"], int),
                     "settled": _number(path, "settled", fields["settled"], int),
                     "deskew": _number(path, "deskew", fields["deskew"], int),
                     "untimed": fields["untimed"] == "1", "codes": [], "steps": []}
            if burst["name"] in bursts:
                raise DelayError(f"{path}: burst {burst['name']} twice")
            bursts[burst["name"]] = burst
            deck["bursts"].append(burst)
        elif kind in ("code", "step"):
            fields = _fields(path, words[1:])
            if fields.get("burst") not in bursts:
                raise DelayError(f"{path}: {kind} of an unknown burst {fields.get('burst')!r}")
            if fields.get("line") not in CODES:
                raise DelayError(f"{path}: {kind} of an unknown line {fields.get('line')!r}")
            if kind == "code":
                entry = {"line": fields["line"], "code": _number(path, "code", fields.get("code", ""), int),
                         "change": _number(path, "change", fields.get("change", "")),
                         "next": _number(path, "next", fields.get("next", ""))}
                if "weight" in fields:
                    entry["weight"] = _number(path, "weight", fields["weight"], int)
                bursts[fields["burst"]]["codes"].append(entry)
            else:
                bursts[fields["burst"]]["steps"].append({
                    "line": fields["line"], "from": _number(path, "from", fields.get("from", ""), int),
                    "to": _number(path, "to", fields.get("to", ""), int),
                    "change": _number(path, "change", fields.get("change", ""))})
        else:
            raise DelayError(f"{path}: cannot read line {' '.join(words)!r}")
    if deck["reference"] is None or deck["input"] is None:
        raise DelayError(f"{path}: no reference or no input")
    if not deck["bursts"]:
        raise DelayError(f"{path}: no bursts")
    for probe in deck["roots"]:
        if probe not in deck["probes"]:
            raise DelayError(f"{path}: roots of an unknown probe {probe}")
    return deck


# Timing

def probe_edges(window, waves, inside, nodes, periods, vdd):
    """Edges of a probe in one burst, two rails averaged, or None when a rail lost or added a pulse."""
    found = [node_edges(window, waves[node][inside], periods, vdd) for node in nodes]
    if any(edges is None for edges in found):
        return None
    return {edge: np.mean([edges[edge] for edges in found], axis=0) for edge in EDGES}


def aligned(delays, jump_ps=300.0):
    """Whether the settled pulses of a probe follow the reference one for one: a pulse lost after the
    first shifts every later delay by a whole period."""
    for edge in EDGES:
        settled = delays[edge][1:]
        settled = settled[np.isfinite(settled)]
        if len(settled) > 1 and np.max(np.abs(np.diff(settled))) > jump_ps:
            return False
    return True


def effective_change(change, burst_window, line_input):
    """Latest time at which a code change at the ports reaches the interpolator.

    The latches are open while the line's input is low. A change at the burst's own window start
    falls in the idle gap.
    """
    if change <= burst_window:
        return change + LATCH_S
    rises, falls = line_input["rise"], line_input["fall"]
    last_rise = rises[rises <= change].max(initial=-np.inf)
    last_fall = falls[falls <= change].max(initial=-np.inf)
    if last_fall >= last_rise:
        return change + LATCH_S
    later = falls[falls > change]
    if not len(later):
        raise DelayError(f"a code change at {change:.4g} s is never taken")
    return later[0] + LATCH_S


def time_code(entry, burst, out, roots, reference, line_input):
    """Delay of one code on both edges (ps): the first edge whose every root switches after the code
    is taken, and which reaches the roots before the next change. Returns delays and the smallest
    margin to either change (ps)."""
    taken = effective_change(entry["change"], burst["window"], line_input)
    delays, margins = {}, []
    for edge in EDGES:
        arrivals = np.array([root[edge] for root in roots])
        first, last = arrivals.min(axis=0), arrivals.max(axis=0)
        clean = [j for j in range(max(1, burst["settled"]), burst["periods"])
                 if first[j] > taken and np.isfinite(reference[edge][j])]
        if not clean:
            raise DelayError(f"burst {burst['name']}: no {edge} edge of code {entry['code']} "
                             f"reaches the roots after the code is taken")
        j = clean[0]
        if last[j] >= entry["next"]:
            raise DelayError(f"burst {burst['name']}: the {edge} edge of code {entry['code']} is still "
                             f"at the roots when the next code is set")
        delays[edge] = (out[edge][j] - reference[edge][j]) * 1e12
        margins.append(min(first[j] - taken, entry["next"] - last[j]) * 1e12)
    return delays, min(margins)


def time_deck(folder, vdd):
    """Every burst of one deck: code delays, deskew delay, tap delays, counts and step edges."""
    deck = parse_manifest(os.path.join(folder, "manifest.txt"))
    kind, reference_nodes = deck["reference"]
    nodes = set(reference_nodes) | set(deck["input"]) | {n for g in deck["probes"].values() for n in g}
    nodes |= {n for g in deck["roots"].values() for n in g} | {n for n, _ in deck["counts"].values()}
    nodes |= {n for taps in deck["taps"].values() for n in taps.values()}
    try:
        waves = read_wrdata(os.path.join(folder, "waves.txt"), sorted(nodes))
    except WaveformError as error:
        raise DelayError(str(error)) from error
    t = waves["time"]

    records = []
    for burst in deck["bursts"]:
        where = f"{folder}: burst {burst['name']}"
        inside = (t >= burst["window"]) & (t < burst["end"])
        if inside.sum() < 10:
            raise DelayError(f"{where} lies outside the waveform")
        window = t[inside]
        periods = burst["periods"]
        if kind == "pad":
            signal = waves[reference_nodes[0]][inside] - waves[reference_nodes[1]][inside]
        else:
            signal = waves[reference_nodes[0]][inside]
        try:
            reference = reference_edges(window, signal, periods, kind, vdd)
        except DelayError as error:
            raise DelayError(f"{where}: {error}") from error
        line_input = probe_edges(window, waves, inside, deck["input"], periods, vdd)
        if line_input is None:
            raise DelayError(f"{where}: the line's input lost or added a pulse")

        settled = max(1, burst["settled"])
        record = {"name": burst["name"], "folder": folder, "untimed": burst["untimed"], "periods": periods,
                  "settled": settled,
                  "deskew_code": burst["deskew"], "codes": {}, "margin_ps": math.inf, "pulses": {},
                  "edges": {}, "taps": {}, "steps": burst["steps"]}
        for name, (node, per_period) in deck["counts"].items():
            record["pulses"][name] = count(window, waves[node][inside], vdd) / per_period
        for name, group in deck["probes"].items():
            record["pulses"][name] = count(window, waves[group[0]][inside], vdd) / 2
            found = probe_edges(window, waves, inside, group, periods, vdd)
            if found is not None:
                delays = {edge: (found[edge] - reference[edge]) * 1e12 for edge in EDGES}
                if not aligned(delays):
                    # a step with edges in flight may swallow or add a pulse, which is counted
                    if burst["steps"]:
                        continue
                    raise DelayError(f"{where}: {name} lost or added a pulse after the first")
                record["edges"][name] = delays

        for entry in burst["codes"]:
            probe = f"{entry['line']}_out"
            if probe not in deck["roots"]:
                raise DelayError(f"{where}: no roots for {probe}")
            out = probe_edges(window, waves, inside, deck["probes"][probe], periods, vdd)
            roots = [node_edges(window, waves[node][inside], periods, vdd) for node in deck["roots"][probe]]
            if out is None or any(root is None for root in roots):
                raise DelayError(f"{where}: {probe} or its roots lost or added a pulse")
            delays, margin = time_code(entry, burst, out, roots, reference, line_input)
            key = (entry["line"], entry["code"]) if "weight" not in entry else \
                (entry["line"], entry["code"], entry["weight"])
            record["codes"][key] = delays
            record["margin_ps"] = min(record["margin_ps"], margin)

        # The deskew code holds through the burst and changes only after it has drained
        if "deskew_out" in record["edges"] and "strobe_out" in record["edges"]:
            record["deskew"] = {edge: float(np.nanmean(record["edges"]["deskew_out"][edge][settled:]
                                                       - record["edges"]["strobe_out"][edge][settled:]))
                                for edge in EDGES}
        for line, taps in deck["taps"].items():
            found = {k: node_edges(window, waves[node][inside], periods, vdd) for k, node in taps.items()}
            if all(edges is not None for edges in found.values()):
                record["taps"][line] = {edge: np.array([np.nanmean((found[k][edge][settled:] - reference[edge][settled:]))
                                                        for k in sorted(found)]) * 1e12 for edge in EDGES}
        records.append(record)
    return records


# Tables

def direct_table(records, line="strobe", partial=False):
    """Delay of every code of a line on both edges from the timed bursts, every code exactly once.

    A partial run leaves the codes it did not time at nan."""
    found = {}
    for record in records:
        if record["untimed"]:
            continue
        for key, delays in record["codes"].items():
            if key[0] != line or len(key) != 2:
                continue
            if key[1] in found:
                raise DelayError(f"{line} code {key[1]} timed twice")
            found[key[1]] = delays
    missing = [code for code in range(CODES[line]) if code not in found]
    if missing and not partial:
        raise DelayError(f"{len(missing)} {line} codes not timed, the first {missing[0]}")
    for code in (0, CODES[line] - 1):
        if code not in found:
            raise DelayError(f"{line} code {code} was not timed")
    return {edge: np.array([found[code][edge] if code in found else np.nan for code in range(CODES[line])])
            for edge in EDGES}


def deskew_codes(records):
    """Deskew delay of every deskew code timed, {code: {edge: ps}}, averaged where timed twice."""
    found = {}
    for record in records:
        if record["untimed"] or "deskew" not in record or record["steps"]:
            continue
        found.setdefault(record["deskew_code"], []).append(record["deskew"])
    return {code: {edge: float(np.mean([d[edge] for d in delays])) for edge in EDGES}
            for code, delays in found.items()}


def steps(tables):
    """Largest and smallest step between adjacent codes over both edges."""
    differences = np.concatenate([np.diff(tables[edge]) for edge in EDGES])
    differences = differences[np.isfinite(differences)]
    if not len(differences):
        raise DelayError("no two adjacent codes were timed")
    return float(differences.max()), float(differences.min())


def delay_range(tables):
    """Last code less first, the smaller of the two edges."""
    return float(min(tables[edge][-1] - tables[edge][0] for edge in EDGES))


def weight_fractions(curve):
    """Fraction of the way from the even input's delay to the odd input's at weights 0..8."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (WEIGHTS + 1,) or not np.all(np.isfinite(curve)):
        raise DelayError("a weight curve needs nine finite delays")
    span = curve[WEIGHTS] - curve[0]
    if abs(span) < 1e-3:
        raise DelayError("a weight curve has no span")
    return (curve - curve[0]) / span


def compose(taps, curves, codes):
    """Delay of every code from tap delays and weight curves at a few positions.

    taps: delay of taps 0..K. curves: {position: delays at weights 0..8}. The fractions are
    interpolated in position between the curves. At an even k the even input carries tap k, at an odd
    k tap k + 1. Where tap k + 1 was not timed, the nearest curve's span stands in for the taps' span.
    """
    taps = np.asarray(taps, dtype=float)
    if not curves:
        raise DelayError("no weight curve")
    positions = sorted(curves)
    fractions = np.array([weight_fractions(curves[p]) for p in positions])
    spans = {p: float(curves[p][WEIGHTS] - curves[p][0]) for p in positions}
    delays = []
    for code in range(codes):
        k, w = position_of(code)
        if k >= len(taps):
            raise DelayError(f"no tap {k} for code {code}")
        fraction = np.interp(k, positions, fractions[:, w])
        even_tap, odd_tap = (k, k + 1) if k % 2 == 0 else (k + 1, k)
        if k + 1 < len(taps):
            even, odd = taps[even_tap], taps[odd_tap]
        else:
            nearest = min(positions, key=lambda p: abs(p - k))
            # span from the even input to the odd one, counted the way the curve runs
            step = spans[nearest] * (1 if (nearest % 2) == (k % 2) else -1)
            even = taps[k] if k % 2 == 0 else taps[k] - step
            odd = even + step
        delays.append(even + fraction * (odd - even))
    return np.array(delays)


def curves_from_direct(table, positions):
    """Weight curves at the given positions from a directly timed table, one edge."""
    curves = {}
    for p in positions:
        curves[p] = [table[code_of(p, w)] for w in range(WEIGHTS + 1)]
    return curves


def table_error(direct, taps, positions):
    """Worst error of the composed table against every directly timed code, both edges (ps)."""
    worst = 0.0
    for edge in EDGES:
        composed = compose(taps[edge], curves_from_direct(direct[edge], positions), len(direct[edge]))
        error = (composed - composed[0]) - (direct[edge] - direct[edge][0])
        error[~np.isfinite(error)] = 0.0
        index = int(np.argmax(np.abs(error)))
        if abs(error[index]) > abs(worst):
            worst = float(error[index])
    return worst


def first_burst_difference(records):
    """Worst difference between each deck's untimed copy and its first timed burst (ps)."""
    worst = None
    by_folder = {}
    for record in records:
        by_folder.setdefault(record["folder"], []).append(record)
    for folder, group in by_folder.items():
        copies = [record for record in group if record["untimed"]]
        if len(copies) != 1 or len(group) < 2 or group[0] is not copies[0]:
            raise DelayError(f"{folder}: the deck does not start with one untimed copy")
        copy, first = group[0], group[1]
        if copy["codes"].keys() != first["codes"].keys() or copy["periods"] != first["periods"]:
            raise DelayError(f"{folder}: the copy differs from the first burst")
        differences = [copy["codes"][key][edge] - first["codes"][key][edge]
                       for key in copy["codes"] for edge in EDGES]
        for probe in ("strobe_out", "deskew_out"):
            if probe in copy["edges"] and probe in first["edges"]:
                start = copy["settled"]
                differences.extend(np.concatenate([copy["edges"][probe][edge][start:] - first["edges"][probe][edge][start:]
                                                   for edge in EDGES]))
            elif probe in copy["edges"] or probe in first["edges"]:
                raise DelayError(f"{folder}: {probe} lost or added a pulse in one of the first two bursts")
        if copy["pulses"] != first["pulses"]:
            raise DelayError(f"{folder}: the copy and the first burst count other pulses")
        differences = [value for value in differences if np.isfinite(value)]
        if differences:
            largest = max(differences, key=abs)
            if worst is None or abs(largest) > abs(worst):
                worst = float(largest)
    if worst is None:
        raise DelayError("no first burst was compared")
    return worst


def code_steps(records, direct):
    """Pulses lost or added at the divider and the strobe output by a code step with edges in flight,
    and the worst excess of a strobe edge beyond the delays of the two codes set while idle (ps)."""
    divider, strobe, excess, moves = 0, 0, None, []
    for record in records:
        if record["untimed"]:
            continue
        for step in record["steps"]:
            divider += abs(record["pulses"]["divider"] - record["periods"])
            strobe += abs(record["pulses"]["strobe_out"] - record["periods"])
            if "strobe_out" not in record["edges"]:
                continue
            references = [direct[edge][step[end]] for edge in EDGES for end in ("from", "to")]
            if not np.all(np.isfinite(references)):
                # a partial run that did not time both codes while idle
                continue
            for edge in EDGES:
                before, after = direct[edge][step["from"]], direct[edge][step["to"]]
                low, high = min(before, after), max(before, after)
                delays = record["edges"]["strobe_out"][edge][record["settled"]:]
                worst = float(np.nanmax(np.maximum(np.maximum(low - delays, delays - high), 0.0)))
                excess = worst if excess is None else max(excess, worst)
                moves.append(float(np.nanmax(np.abs(np.diff(delays)))))
    if excess is None:
        raise DelayError("no code step was timed")
    return divider, strobe, excess, max(moves)


# Command line

def figure(name, value):
    if value is None or not math.isfinite(value):
        raise DelayError(f"{name} is not a number")
    print(f"{name} = {value:.3f}")


def bench(folders, vdd, plot_data=None, partial=False):
    records = []
    for folder in folders:
        records.extend(time_deck(folder, vdd))
    direct = direct_table(records, partial=partial)
    figure("strobe_codes_timed", int(np.sum(np.isfinite(direct["rise"]))))

    figure("strobe_range_ps", delay_range(direct))
    largest, smallest = steps(direct)
    figure("strobe_step_max_ps", largest)
    figure("strobe_step_min_ps", smallest)
    for edge in EDGES:
        differences = np.diff(direct[edge])
        print(f"strobe_step_max_{edge}_at = {int(np.nanargmax(differences))}")
        print(f"strobe_step_min_{edge}_at = {int(np.nanargmin(differences))}")

    skew = deskew_codes(records)
    for code in (0, CODES["deskew"] - 1):
        if code not in skew:
            raise DelayError(f"deskew code {code} was not timed")
    figure("deskew_range_ps", min(skew[63][edge] - skew[0][edge] for edge in EDGES))
    boundary = [skew[c + 1][edge] - skew[c][edge] for c in skew if c + 1 in skew for edge in EDGES]
    if boundary:
        figure("deskew_step_max_ps", max(boundary))
        figure("deskew_step_min_ps", min(boundary))
    figure("deskew_codes_timed", len(skew))

    taps = [record["taps"]["strobe"] for record in records if "strobe" in record["taps"] and not record["untimed"]]
    positions = [p for p in TABLE_POSITIONS["strobe"]
                 if all(np.isfinite(direct["rise"][code_of(p, w)]) for w in range(WEIGHTS + 1))]
    if taps and positions:
        # the model bench times taps 0 to 31, so the composed table leaves tap 32 out as it does
        tap_table = {edge: taps[0][edge][:CODES["strobe"] // WEIGHTS] for edge in EDGES}
        figure("table_error_ps", table_error(direct, tap_table, positions))
    elif not partial:
        raise DelayError("no burst moved every strobe tap, or a table position was not timed")
    difference = first_burst_difference(records)
    figure("first_burst_difference_ps", difference)
    figure("change_margin_ps", min(record["margin_ps"] for record in records if record["codes"]))

    if any(record["steps"] for record in records) or not partial:
        divider, strobe, excess, move = code_steps(records, direct)
        figure("code_step_divider_pulses_lost", divider)
        figure("code_step_strobe_pulses_lost", strobe)
        figure("code_step_excess_ps", excess)
        figure("code_step_largest_move_ps", move)
    lost = sum(abs(record["pulses"][name] - record["periods"]) for record in records for name in ("even", "odd"))
    figure("slicer_clock_pulses_lost", lost)
    figure("bursts", len(records))
    if abs(difference) > FIRST_BURST_TOLERANCE_PS:
        raise DelayError(f"a deck's first burst and its untimed copy differ by {difference:.2f} ps, "
                         f"more than {FIRST_BURST_TOLERANCE_PS} ps: the deck had not settled")

    if plot_data:
        with open(plot_data, "w") as handle:
            handle.write("# code, pad to shared strobe on the rising and the falling pad edge (ps)\n")
            for code in range(CODES["strobe"]):
                if np.isfinite(direct["rise"][code]):
                    handle.write(f"{code} {direct['rise'][code]:.3f} {direct['fall'][code]:.3f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("bench",))
    parser.add_argument("folders", nargs="*")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--plot-data")
    parser.add_argument("--partial", action="store_true", help="bench: codes left out are not a failure")
    args = parser.parse_args(argv)

    try:
        if not args.folders or args.vdd is None:
            raise DelayError(f"{args.mode} needs deck folders and --vdd")
        bench(args.folders, args.vdd, args.plot_data, args.partial)
    except DelayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
