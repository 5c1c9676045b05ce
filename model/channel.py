"""Coupled RLGC channel networks (package, board, package) from channel/NAME.toml."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
SEGMENTS = ("package_tx", "board", "package_rx")
SEGMENT_KEYS = (
    "length_mm", "sections",
    "l_self_nh_per_mm", "l_mutual_nh_per_mm", "l_second_nh_per_mm",
    "c_self_pf_per_mm", "c_mutual_pf_per_mm", "c_second_pf_per_mm",
    "rdc_ohm_per_mm", "rs_ohm_per_mm", "tan_delta",
)
POSITIVE_KEYS = ("length_mm", "sections", "l_self_nh_per_mm", "c_self_pf_per_mm")
Z0 = 40.0
SOURCE_OHM = 40.0
PAD_F = 200e-15


def load(name):
    """Parameters of channel/NAME.toml, of a .toml path, or a dict already read; checked, ValueError if bad."""
    if isinstance(name, dict):
        params, path = name, name.get("path", "(dict)")
    else:
        path = Path(name) if str(name).endswith(".toml") else ROOT / "channel" / f"{name}.toml"
        try:
            params = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ValueError(f"channel file {path}: {error}") from error
        params["name"] = path.stem
        params["path"] = str(path)

    for segment in SEGMENTS:
        if segment not in params:
            raise ValueError(f"channel file {path}: no [{segment}] section")
        for key in SEGMENT_KEYS:
            value = params[segment].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"channel file {path}: [{segment}] {key} missing or not a number")
            if value < 0 or (value == 0 and key in POSITIVE_KEYS):
                raise ValueError(f"channel file {path}: [{segment}] {key} = {value} is out of range")
    pad = params.get("reference_load", {}).get("pad_capacitance_ff")
    if not isinstance(pad, (int, float)) or pad < 0:
        raise ValueError(f"channel file {path}: [reference_load] pad_capacitance_ff missing")
    return params


def reference_termination(params):
    """The termination that the loss row assumes for this channel, math.inf when it is off."""
    ohm = params["reference_load"].get("termination_ohm", 0)
    return ohm if ohm > 0 else math.inf


# Per-unit-length matrices (SI)

def coupling_matrix(self_value, mutual, second, conductors):
    matrix = np.zeros((conductors, conductors))
    for i in range(conductors):
        for j in range(conductors):
            matrix[i, j] = (self_value, mutual, second)[abs(i - j)]
    return matrix


def per_unit_length(segment, conductors):
    """L, C (Maxwell) and the scalars Rdc, Rs (ohm/m/sqrt(Hz)), tan_delta of one segment."""
    per_m = 1e3
    inductance = coupling_matrix(segment["l_self_nh_per_mm"], segment["l_mutual_nh_per_mm"],
                                 segment["l_second_nh_per_mm"], conductors) * 1e-9 * per_m
    capacitance = coupling_matrix(segment["c_self_pf_per_mm"], -segment["c_mutual_pf_per_mm"],
                                  -segment["c_second_pf_per_mm"], conductors) * 1e-12 * per_m
    rdc = segment["rdc_ohm_per_mm"] * per_m
    rs = segment["rs_ohm_per_mm"] * per_m / math.sqrt(1e9)
    return inductance, capacitance, rdc, rs, segment["tan_delta"]


def series_impedance(segment, conductors, f):
    """Z(f) = Rdc + Rs sqrt(f) (1 + j) + j w L, shape (nf, n, n)."""
    inductance, _, rdc, rs, _ = per_unit_length(segment, conductors)
    omega = 2 * np.pi * f
    skin = rdc + rs * np.sqrt(f) * (1 + 1j)
    return skin[:, None, None] * np.eye(conductors) + 1j * omega[:, None, None] * inductance


def shunt_admittance(segment, conductors, f):
    """Y(f) = G(f) + j w C with G(f) = w C tan_delta, shape (nf, n, n)."""
    _, capacitance, _, _, tan_delta = per_unit_length(segment, conductors)
    omega = 2 * np.pi * f
    return omega[:, None, None] * capacitance * (tan_delta + 1j)


# Telegrapher solution by modal decomposition

def line_abcd(segment, conductors, f):
    """Chain matrix [[A, B], [C, D]] of one uniform coupled segment, V1 = A V2 + B I2, I1 = C V2 + D I2."""
    length = segment["length_mm"] * 1e-3
    z = series_impedance(segment, conductors, f)
    y = shunt_admittance(segment, conductors, f)

    eigenvalues, modes = np.linalg.eig(z @ y)
    gamma_l = np.sqrt(eigenvalues) * length
    small = np.abs(gamma_l) < 1e-6
    safe = np.where(small, 1.0, gamma_l)
    sinhc = np.where(small, 1.0 + gamma_l**2 / 6, np.sinh(safe) / safe)
    inverse = np.linalg.inv(modes)

    a = modes @ (np.cosh(gamma_l)[..., None] * inverse)
    transfer = modes @ ((sinhc * length)[..., None] * inverse)
    b = transfer @ z
    c = y @ transfer
    d = np.swapaxes(a, -1, -2)
    return np.block([[a, b], [c, d]])


def abcd_to_s(abcd, z0=Z0):
    """S of a 2n-port from its chain matrix, ports [near 1..n, far 1..n], real reference z0."""
    n = abcd.shape[-1] // 2
    a, b, c, d = abcd[..., :n, :n], abcd[..., :n, n:], abcd[..., n:, :n], abcd[..., n:, n:]
    eye = np.broadcast_to(np.eye(n), a.shape)
    incident = np.block([[a + z0 * c, b + z0 * d], [eye, -z0 * eye]])
    reflected = np.block([[a - z0 * c, b - z0 * d], [eye, z0 * eye]])
    return np.swapaxes(np.linalg.solve(np.swapaxes(incident, -1, -2), np.swapaxes(reflected, -1, -2)), -1, -2)


def channel_network(name, f, conductors, group):
    params = load(name)
    f = np.asarray(f, dtype=float)
    total = None
    for segment in SEGMENTS:
        abcd = line_abcd(params[segment], conductors, f)
        total = abcd if total is None else total @ abcd
    frequency = skrf.Frequency.from_f(f, unit="hz")
    return skrf.Network(frequency=frequency, s=abcd_to_s(total), z0=Z0, name=f"{group}_{params.get('name', '')}")


def dq_network(name, freqs_hz):
    """6-port DQ group, ports [near_a1, near_v, near_a2, far_a1, far_v, far_a2], 40 ohm reference."""
    return channel_network(name, freqs_hz, 3, "dq")


def dqs_network(name, freqs_hz):
    """4-port DQS pair, ports [near_t, near_c, far_t, far_c], 40 ohm reference."""
    return channel_network(name, freqs_hz, 2, "dqs")


# Terminated channel

def port_voltages(network, open_circuit, source_ohm, load_ohm, load_f):
    """Port voltages with a Thevenin source (open_circuit volts, per port) behind source_ohm at every near port and
    load_ohm || load_f at every far port; load_ohm = math.inf for no termination."""
    s = network.s
    f = network.f
    ports = s.shape[-1]
    n = ports // 2
    z0 = np.real(network.z0[0, 0])
    omega = 2 * np.pi * f

    load_admittance = 1j * omega * load_f + (0.0 if math.isinf(load_ohm) else 1.0 / load_ohm)
    gamma_load = (1 - z0 * load_admittance) / (1 + z0 * load_admittance)
    gamma_source = (source_ohm - z0) / (source_ohm + z0)
    gamma = np.concatenate([np.full((len(f), n), gamma_source, dtype=complex),
                            np.repeat(gamma_load[:, None], n, axis=1)], axis=1)

    incident_source = np.zeros((len(f), ports), dtype=complex)
    incident_source[:, :n] = np.asarray(open_circuit) * math.sqrt(z0) / (z0 + source_ohm)

    system = np.eye(ports) - s * gamma[:, None, :]
    reflected = np.linalg.solve(system, s @ incident_source[..., None])[..., 0]
    incident = gamma * reflected + incident_source
    return math.sqrt(z0) * (incident + reflected)


def dq_transfer(name, freqs_hz, termination_ohm=None, pad_f=PAD_F, source_ohm=SOURCE_OHM):
    """Victim-driven transfer per volt of open-circuit source: dict of through, fext_a1/a2 (far), next_a1/a2 (near).

    termination_ohm None takes the channel's reference load, math.inf means the termination is off."""
    params = load(name)
    if termination_ohm is None:
        termination_ohm = reference_termination(params)
    voltages = port_voltages(dq_network(params, freqs_hz), [0, 1, 0], source_ohm, termination_ohm, pad_f)
    return {"through": voltages[:, 4], "fext_a1": voltages[:, 3], "fext_a2": voltages[:, 5],
            "next_a1": voltages[:, 0], "next_a2": voltages[:, 2]}


def dqs_transfer(name, freqs_hz, termination_ohm=None, pad_f=PAD_F, source_ohm=SOURCE_OHM):
    """Differential transfer (far_t - far_c) per volt of differential open-circuit drive, +1/2 on t and -1/2 on c."""
    params = load(name)
    if termination_ohm is None:
        termination_ohm = reference_termination(params)
    voltages = port_voltages(dqs_network(params, freqs_hz), [0.5, -0.5], source_ohm, termination_ohm, pad_f)
    return voltages[:, 2] - voltages[:, 3]


def loss_db(name, freq_hz=1e9, termination_ohm=None, pad_f=PAD_F):
    """Positive loss |H(f) / H(0)| in dB from the driver's open-circuit voltage to the pad."""
    h = dq_transfer(name, np.array([0.0, freq_hz]), termination_ohm, pad_f)["through"]
    return -20 * np.log10(abs(h[1]) / abs(h[0]))


# Pulse responses by FFT

def trapezoid_spectrum(f, amplitude, start, edge, width):
    """Spectrum of a pulse that rises at start over edge seconds and is width seconds wide at half height."""
    centre = start + (width + edge) / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_responses(name, amplitude=0.5, start=100e-12, edge=60e-12, width=500e-12, termination_ohm=None,
                    pad_f=PAD_F, dt=2e-12, points=16384, f_max=100e9):
    """Time axis and far/near-end pulses (through, fext_a1, fext_a2, next_a1, next_a2, dqs) for a single-bit pulse.

    Above f_max the product of transfer and pulse spectrum is far below 1e-6 of its DC value and is left out.
    The constant tan_delta is slightly non-causal, so the pulses carry a precursor of a few tenths of a percent
    that no ladder can follow."""
    f = np.fft.rfftfreq(points, dt)
    band = f <= f_max
    spectrum = trapezoid_spectrum(f[band], amplitude, start, edge, width) / dt
    t = np.arange(points) * dt

    def to_time(h):
        full = np.zeros(len(f), dtype=complex)
        full[band] = h * spectrum
        return np.fft.irfft(full, points)

    transfer = dq_transfer(name, f[band], termination_ohm, pad_f)
    pulses = {key: to_time(h) for key, h in transfer.items()}

    # DQS is driven complementary (dqs_c = amplitude - pulse), a differential step of twice the pulse
    # standing on a constant -amplitude.
    h_dqs = dqs_transfer(name, f[band], termination_ohm, pad_f)
    pulses["dqs"] = 2 * to_time(h_dqs) - amplitude * np.real(h_dqs[0])
    return t, pulses


# Command line

def read_wrdata(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(columns):
        raise ValueError(f"{path}: expected {2 * len(columns)} columns, found {data.shape}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


def compare(name, waveform_file, amplitude, start, edge, width, stop):
    columns = ("through", "fext_a1", "fext_a2", "next_a1", "next_a2", "dqs")
    t_spice, spice = read_wrdata(waveform_file, columns)
    if not all(np.all(np.isfinite(v)) for v in spice.values()):
        raise ValueError(f"{waveform_file}: holds values that are not numbers")
    if t_spice[-1] < stop:
        raise ValueError(f"{waveform_file}: ends at {t_spice[-1]:.3g} s, before {stop:.3g} s")
    t, fft = pulse_responses(name, amplitude=amplitude, start=start, edge=edge, width=width)
    inside = t <= stop

    # The DQS pulse stands on the pair's DC level, so its peak is taken from there.
    peaks = {"through": np.max(np.abs(fft["through"][inside])),
             "dqs": np.max(np.abs(fft["dqs"][inside] + amplitude * np.real(dqs_transfer(name, [0.0])[0])))}
    errors = {}
    for key in columns:
        spice_on_grid = np.interp(t[inside], t_spice, spice[key])
        peak = peaks["dqs" if key == "dqs" else "through"]
        errors[key] = 100 * np.max(np.abs(spice_on_grid - fft[key][inside])) / peak
    return errors, peaks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel")
    sub = parser.add_subparsers(dest="command", required=True)
    loss = sub.add_parser("loss", help="loss at 1 GHz with the reference load")
    loss.add_argument("name")
    check = sub.add_parser("compare", help="ngspice pulses (wrdata) against the FFT of the model")
    check.add_argument("name")
    check.add_argument("waveforms")
    check.add_argument("--amplitude", type=float, required=True)
    check.add_argument("--start", type=float, required=True)
    check.add_argument("--edge", type=float, required=True)
    check.add_argument("--width", type=float, required=True)
    check.add_argument("--stop", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "loss":
            print(f"{args.name}_loss_db = {loss_db(args.name):.4f}")
            return 0
        errors, peaks = compare(args.name, args.waveforms, args.amplitude, args.start, args.edge, args.width,
                                args.stop)
    except (ValueError, OSError) as error:
        print(f"model.channel: {error}", file=sys.stderr)
        return 1

    for key, value in peaks.items():
        print(f"{args.name}_{key}_peak_v = {value:.5f}")
    for key, value in errors.items():
        print(f"{args.name}_{key}_error_pct = {value:.3f}")
    print(f"{args.name}_pulse_error_pct = {max(errors.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
