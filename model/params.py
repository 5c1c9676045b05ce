"""Block parameters of one corner, as the block benches write them."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 8
LANE_BIT = 0
STROBE_CODES = 256
DESKEW_CODES = 64
DESKEW_RESET = 32
DUTY_CODES = 16
DUTY_RESET = 8
DEFAULT_NOISE_MV = 1.0
# Preamp step windows, each ending just ahead of the kickback of the fourth slicer clock edge after the step
STEP_BEFORE_S = 100e-12
STEP_AFTER_S = 1.8e-9
LEVEL_S = 1e-9
EDGES = ("even", "odd")


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    path: Path
    corner: str
    vdd: float
    termination_ohm: float
    pad_capacitance_f: float
    preamp: dict
    preamp_delay_ps: float
    even_offset_mv: np.ndarray
    odd_offset_mv: np.ndarray
    slicer_trim_step_mv: float
    dqs_offset_mv: float
    dqs_trim_step_mv: float
    strobe_even_ps: np.ndarray
    strobe_odd_ps: np.ndarray
    deskew_even_ps: np.ndarray
    deskew_odd_ps: np.ndarray
    duty_step_ps: float
    dq_delay_ps: float
    vref_taps_v: np.ndarray
    rj_dq_ps: float
    rj_dqs_ps: float
    skew_ps: np.ndarray = field(default_factory=lambda: np.zeros(BITS))
    duty_error_ps: np.ndarray = field(default_factory=lambda: np.zeros(BITS))
    dead: list = field(default_factory=lambda: [False] * BITS)
    stuck_even: list = field(default_factory=lambda: [-1] * BITS)
    stuck_odd: list = field(default_factory=lambda: [-1] * BITS)
    dqs_dead: bool = False
    slicer_noise_mv: float = DEFAULT_NOISE_MV
    dqs_noise_mv: float = DEFAULT_NOISE_MV
    noise_source: dict = field(default_factory=lambda: {"slicer": "default", "dqs": "default"})

    @property
    def rj_ps(self):
        return math.hypot(self.rj_dq_ps, self.rj_dqs_ps)

    def offset_mv(self, edge):
        return self.even_offset_mv if edge == "even" else self.odd_offset_mv

    def stuck(self, edge):
        return self.stuck_even if edge == "even" else self.stuck_odd

    def strobe_ps(self, code, edge):
        table = self.strobe_even_ps if edge == "even" else self.strobe_odd_ps
        return table[np.asarray(code)]

    def deskew_ps(self, code, edge):
        table = self.deskew_even_ps if edge == "even" else self.deskew_odd_ps
        return table[np.asarray(code)]

    def sample_phase_ps(self, strobe, deskew, edge, bit, duty=DUTY_RESET):
        """Slicer sampling instant of one bit after its bit boundary at the pad."""
        phase = self.strobe_ps(strobe, edge) + self.deskew_ps(deskew, edge) - self.dq_delay_ps - self.skew_ps[bit]
        if edge == "odd":
            phase = phase + (np.asarray(duty) - DUTY_RESET) * self.duty_step_ps + self.duty_error_ps[bit]
        return phase


# Checked readers

def _section(table, name, where):
    value = table.get(name)
    if not isinstance(value, dict):
        raise ParamsError(f"{where}: missing section [{name}]")
    return value


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _number(table, key, where, positive=False):
    if key not in table:
        raise ParamsError(f"{where}: missing key {key}")
    value = table[key]
    if not _is_number(value):
        raise ParamsError(f"{where}: {key} is not a number")
    if positive and value <= 0:
        raise ParamsError(f"{where}: {key} must be positive, got {value}")
    return float(value)


def _step(table, key, where):
    """A trim step that may be zero, for a lane built without that trim."""
    value = _number(table, key, where)
    if value < 0:
        raise ParamsError(f"{where}: {key} must not be negative, got {value}")
    return value


def _numbers(table, key, where, length):
    if key not in table:
        raise ParamsError(f"{where}: missing key {key}")
    values = table[key]
    if not isinstance(values, list) or len(values) != length:
        raise ParamsError(f"{where}: {key} must be a list of {length} numbers")
    if not all(_is_number(value) for value in values):
        raise ParamsError(f"{where}: {key} holds a value that is not a number")
    return np.array(values, dtype=float)


def _per_bit(table, key, where):
    """A list of eight numbers, or one number for every bit."""
    if key in table and _is_number(table[key]):
        return np.full(BITS, float(table[key]))
    return _numbers(table, key, where, BITS)


def _flags(table, key, where, allowed, default):
    if key not in table:
        return list(default)
    values = table[key]
    if not isinstance(values, list) or len(values) != BITS or not all(
            type(value) is type(allowed[0]) and value in allowed for value in values):
        raise ParamsError(f"{where}: {key} must be a list of {BITS} values from {allowed}")
    return values


def read_steps(path):
    """Pad and preamp-output records of one rising and one falling pad step, from a file of time_s, pad_v,
    out_v columns (pad less vref, outp less outn) on an even time grid."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParamsError(f"preamp file {path}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise ParamsError(f"preamp file {path}: need rows of time, pad and output")
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"preamp file {path}: values must be finite")
    time, pad, out = data.T
    steps = np.diff(time)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise ParamsError(f"preamp file {path}: time must rise in even steps")

    # one rising and one falling pad step, far enough apart for both windows
    middle = (pad.max() + pad.min()) / 2
    above = pad >= middle
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ParamsError(f"preamp file {path}: need one rising pad step followed by one falling step")
    crossings = [k + (middle - pad[k]) / (pad[k + 1] - pad[k]) for k in (rises[0], falls[0])]
    rise_time, fall_time = np.interp(crossings, np.arange(len(time)), time)
    if (rise_time - time[0] < STEP_BEFORE_S + LEVEL_S or fall_time - rise_time < STEP_AFTER_S + STEP_BEFORE_S
            or time[-1] - fall_time < STEP_AFTER_S):
        raise ParamsError(f"preamp file {path}: the record is too short around its steps")

    def mean(wave, start, stop):
        inside = (time >= start) & (time < stop)
        return wave[inside].mean()

    def window(crossing):
        inside = (time >= crossing - STEP_BEFORE_S) & (time <= crossing + STEP_AFTER_S)
        return {"time": time[inside] - crossing, "pad": pad[inside], "out": out[inside]}

    # levels averaged over one clock period, so that the kickback of both slicers is in them
    pad_low = mean(pad, rise_time - STEP_BEFORE_S - LEVEL_S, rise_time - STEP_BEFORE_S)
    pad_high = mean(pad, fall_time - STEP_BEFORE_S - LEVEL_S, fall_time - STEP_BEFORE_S)
    low = mean(out, rise_time - STEP_BEFORE_S - LEVEL_S, rise_time - STEP_BEFORE_S)
    high = mean(out, fall_time - STEP_BEFORE_S - LEVEL_S, fall_time - STEP_BEFORE_S)
    low_after = mean(out, time[-1] - LEVEL_S, time[-1] + steps[0])
    swing = pad_high - pad_low
    if swing <= 0 or high - low <= 0 or high - low_after <= 0:
        raise ParamsError(f"preamp file {path}: the output must follow the pad with a positive gain")
    return {"rise": window(rise_time), "fall": window(fall_time),
            "rise_gain": (high - low) / swing, "fall_gain": (high - low_after) / swing}


def load(path):
    path = Path(path)
    where = str(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"{where}: {error}") from error

    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParamsError(f"{where}: missing key corner")

    preamp_table = _section(table, "preamp", where)
    preamp = {}
    for channel in ("long", "short"):
        name = preamp_table.get(f"{channel}_file")
        if not isinstance(name, str):
            raise ParamsError(f"{where}: missing key preamp.{channel}_file")
        preamp[channel] = read_steps(path.parent / name)

    slicer = _section(table, "slicer", where)
    dqs = _section(table, "dqs_receiver", where)
    strobe = _section(table, "strobe", where)
    deskew = _section(table, "deskew", where)
    duty = _section(table, "duty", where)
    dq = _section(table, "dq", where)
    vref = _section(table, "vref", where)
    jitter = _section(table, "jitter", where)

    params = Params(
        path=path,
        corner=corner,
        vdd=_number(table, "vdd", where, positive=True),
        termination_ohm=_number(table, "termination_ohm", where, positive=True),
        pad_capacitance_f=_number(table, "pad_capacitance_ff", where, positive=True) * 1e-15,
        preamp=preamp,
        preamp_delay_ps=_number(preamp_table, "delay_ps", where, positive=True),
        even_offset_mv=_per_bit(slicer, "even_offset_mv", where),
        odd_offset_mv=_per_bit(slicer, "odd_offset_mv", where),
        slicer_trim_step_mv=_number(slicer, "trim_step_mv", where, positive=True),
        dqs_offset_mv=_number(dqs, "offset_mv", where),
        dqs_trim_step_mv=_number(dqs, "trim_step_mv", where, positive=True),
        strobe_even_ps=_numbers(strobe, "even_ps", where, STROBE_CODES),
        strobe_odd_ps=_numbers(strobe, "odd_ps", where, STROBE_CODES),
        deskew_even_ps=_numbers(deskew, "even_ps", where, DESKEW_CODES),
        deskew_odd_ps=_numbers(deskew, "odd_ps", where, DESKEW_CODES),
        duty_step_ps=_step(duty, "step_ps", where),
        dq_delay_ps=_number(dq, "delay_ps", where),
        vref_taps_v=_numbers(vref, "taps_v", where, 128),
        rj_dq_ps=_number(jitter, "rj_dq_ps", where),
        rj_dqs_ps=_number(jitter, "rj_dqs_ps", where),
    )
    if params.rj_ps <= 0:
        raise ParamsError(f"{where}: the random jitter must not be zero")
    for key, section, source in (("slicer_noise_mv", slicer, "slicer"), ("dqs_noise_mv", dqs, "dqs")):
        if key in section:
            setattr(params, key, _number(section, key, where, positive=True))
            params.noise_source[source] = "measured"

    # Byte figures are optional
    byte = table.get("byte", {})
    if "skew_ps" in byte:
        params.skew_ps = _numbers(byte, "skew_ps", where, BITS)
    if "duty_error_ps" in byte:
        params.duty_error_ps = _numbers(byte, "duty_error_ps", where, BITS)
    params.dead = _flags(byte, "dead", where, (False, True), params.dead)
    params.stuck_even = _flags(byte, "stuck_even", where, (-1, 0, 1), params.stuck_even)
    params.stuck_odd = _flags(byte, "stuck_odd", where, (-1, 0, 1), params.stuck_odd)
    if "dqs_dead" in byte:
        if not isinstance(byte["dqs_dead"], bool):
            raise ParamsError(f"{where}: byte.dqs_dead must be true or false")
        params.dqs_dead = byte["dqs_dead"]

    return params
