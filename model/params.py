"""Block parameters of one corner, as the block benches write them."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BITS = 8
LANE_BIT = 0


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
    even_offset_mv: float
    odd_offset_mv: float
    slicer_trim_step_mv: float
    dqs_offset_mv: float
    dqs_trim_step_mv: float
    even_coarse_ps: np.ndarray
    odd_coarse_ps: np.ndarray
    strobe_fine_ps: np.ndarray
    deskew_coarse_ps: np.ndarray
    deskew_fine_ps: np.ndarray
    dq_delay_ps: float
    vref_taps_v: np.ndarray
    rj_dq_ps: float
    rj_dqs_ps: float
    skew_ps: np.ndarray = field(default_factory=lambda: np.zeros(BITS))
    dead: list = field(default_factory=lambda: [False] * BITS)
    slicer_noise_mv: float = 1.0
    dqs_noise_mv: float = 1.0
    vref_start: dict = field(default_factory=dict)

    @property
    def rj_ps(self):
        return math.hypot(self.rj_dq_ps, self.rj_dqs_ps)

    def strobe_ps(self, code, edge):
        coarse = self.even_coarse_ps if edge == "even" else self.odd_coarse_ps
        code = np.asarray(code)
        return coarse[code >> 3] + self.strobe_fine_ps[code & 7]

    def deskew_ps(self, code):
        code = np.asarray(code)
        return self.deskew_coarse_ps[code >> 3] + self.deskew_fine_ps[code & 7]

    def sample_phase_ps(self, strobe, deskew, edge, skew_ps=0.0):
        """Slicer sampling instant after the bit boundary at the pad."""
        return self.strobe_ps(strobe, edge) + self.deskew_ps(deskew) - self.dq_delay_ps - skew_ps


# Checked readers

def _section(table, name, where):
    value = table.get(name)
    if not isinstance(value, dict):
        raise ParamsError(f"{where}: missing section [{name}]")
    return value


def _number(table, key, where, positive=False):
    if key not in table:
        raise ParamsError(f"{where}: missing key {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where}: {key} is not a number")
    if positive and value <= 0:
        raise ParamsError(f"{where}: {key} must be positive, got {value}")
    return float(value)


def _numbers(table, key, where, length):
    if key not in table:
        raise ParamsError(f"{where}: missing key {key}")
    values = table[key]
    if not isinstance(values, list) or len(values) != length:
        raise ParamsError(f"{where}: {key} must be a list of {length} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{where}: {key} holds a value that is not a number")
    return np.array(values, dtype=float)


def read_preamp(path):
    """Complex differential gain from a file of freq_hz, re, im columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParamsError(f"preamp file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise ParamsError(f"preamp file {path}: need at least two rows of freq re im")
    freq = data[:, 0]
    if not np.all(np.isfinite(data)) or freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ParamsError(f"preamp file {path}: frequencies must be positive and rising, values finite")
    return {"freq_hz": freq, "gain": data[:, 1] + 1j * data[:, 2]}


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
        preamp[channel] = read_preamp(path.parent / name)

    slicer = _section(table, "slicer", where)
    dqs = _section(table, "dqs_receiver", where)
    strobe = _section(table, "strobe", where)
    deskew = _section(table, "deskew", where)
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
        even_offset_mv=_number(slicer, "even_offset_mv", where),
        odd_offset_mv=_number(slicer, "odd_offset_mv", where),
        slicer_trim_step_mv=_number(slicer, "trim_step_mv", where, positive=True),
        dqs_offset_mv=_number(dqs, "offset_mv", where),
        dqs_trim_step_mv=_number(dqs, "trim_step_mv", where, positive=True),
        even_coarse_ps=_numbers(strobe, "even_coarse_ps", where, 32),
        odd_coarse_ps=_numbers(strobe, "odd_coarse_ps", where, 32),
        strobe_fine_ps=_numbers(strobe, "fine_ps", where, 8),
        deskew_coarse_ps=_numbers(deskew, "coarse_ps", where, 8),
        deskew_fine_ps=_numbers(deskew, "fine_ps", where, 8),
        dq_delay_ps=_number(dq, "delay_ps", where),
        vref_taps_v=_numbers(vref, "taps_v", where, 128),
        rj_dq_ps=_number(jitter, "rj_dq_ps", where),
        rj_dqs_ps=_number(jitter, "rj_dqs_ps", where),
    )
    if params.rj_ps <= 0:
        raise ParamsError(f"{where}: the random jitter must not be zero")

    # Byte and calibration settings are optional
    byte = table.get("byte", {})
    if "skew_ps" in byte:
        params.skew_ps = _numbers(byte, "skew_ps", where, BITS)
    if "dead" in byte:
        dead = byte["dead"]
        if not isinstance(dead, list) or len(dead) != BITS or not all(isinstance(d, bool) for d in dead):
            raise ParamsError(f"{where}: byte.dead must be a list of {BITS} booleans")
        params.dead = dead
    calibration = table.get("calibration", {})
    for key in ("slicer_noise_mv", "dqs_noise_mv"):
        if key in calibration:
            setattr(params, key, _number(calibration, key, where, positive=True))
    training = table.get("training", {})
    for channel in ("long", "short"):
        key = f"vref_start_{channel}"
        if key in training:
            code = training[key]
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 127:
                raise ParamsError(f"{where}: training.{key} must be a vref code 0..127")
            params.vref_start[channel] = code
    return params
