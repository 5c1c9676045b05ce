"""Single-bit responses at the slicer input, from the channel networks and the receiver."""

from dataclasses import dataclass

import numpy as np

UI = 500e-12
DRIVE_V = 0.5
EDGE = 60e-12
SOURCE_OHM = 40.0
TERMINATED = {"long": True, "short": False}

WINDOW_UI = 64
STEPS_PER_UI = 500
LAUNCH_UI = 4
BAND_HZ = 40e9
REGULARISATION = 1e-3


@dataclass
class Pulses:
    """Slicer-input responses to one driver bit, in volts, sampled every dt.

    Index origin is the DQS pad crossing of a strobe edge launched with the bit, and the preamp's own delay is taken
    out, so time here runs from the bit boundary at the pad. The aggressor pulses are their crosstalk onto the
    victim's slicer input.
    """
    channel: str
    ui: float
    dt: float
    origin: int
    through: np.ndarray
    aggressors: tuple
    gain: float
    preamp_delay: float
    flight: float
    strobe: np.ndarray

    def sample(self, wave, t):
        """Values of a pulse at times t (s) from the pad bit boundary, zero outside the window."""
        position = self.origin + np.asarray(t) / self.dt
        index = np.floor(position).astype(int)
        fraction = position - index
        valid = (index >= 0) & (index < len(wave) - 1)
        index = np.clip(index, 0, len(wave) - 2)
        return np.where(valid, wave[index] * (1 - fraction) + wave[index + 1] * fraction, 0.0)

    def cursor_range(self, first_phase=0.0, last_phase=None):
        """Cursor indices j whose samples p(phase + j UI) lie in the window for phases from first_phase to
        last_phase (s), one UI by default. Training samples several UIs after the bit boundary, so the span
        must cover the phases actually used."""
        if last_phase is None:
            last_phase = first_phase + self.ui
        start = -self.origin * self.dt
        end = (len(self.through) - 1 - self.origin) * self.dt
        first = int(np.floor((start - last_phase) / self.ui)) - 1
        last = int(np.ceil((end - first_phase) / self.ui)) + 1
        return np.arange(first, last + 1)

    def strobe_shift(self, threshold_v):
        """Shift (s) of the rising and falling DQS crossings when the receiver trips at threshold_v."""
        rising = self.origin
        falling = self.origin + self.ui / self.dt
        return ((crossing(self.strobe, rising, threshold_v, True) - crossing(self.strobe, rising, 0.0, True)) * self.dt,
                (crossing(self.strobe, falling, threshold_v, False) - crossing(self.strobe, falling, 0.0, False))
                * self.dt)


def crossing(wave, near, level, rising):
    """Fractional index of the crossing of level nearest to index near."""
    above = wave >= level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(edges) == 0:
        raise ValueError(f"the strobe never crosses {level * 1e3:.1f} mV")
    k = edges[np.argmin(np.abs(edges - near))]
    return k + (level - wave[k]) / (wave[k + 1] - wave[k])


# Driver and loads

def bit_spectrum(freqs, ui=UI, edge=EDGE, high=DRIVE_V):
    """Open-circuit drive of one bit whose edges are linear ramps centred on t = 0 and t = ui."""
    return high * ui * np.sinc(freqs * ui) * np.sinc(freqs * edge) * np.exp(-1j * np.pi * freqs * ui)


def receiver_admittance(params, channel, freqs):
    conductance = 1.0 / params.termination_ohm if TERMINATED[channel] else 0.0
    return conductance + 2j * np.pi * freqs * params.pad_capacitance_f


def terminated_voltages(network, open_circuit, load_admittance, source_ohm=SOURCE_OHM):
    """Port voltages of a 2n-port with Thevenin sources behind source_ohm on its near ports and load_admittance on
    its far ports, by a = Gamma b + c with b = S a."""
    s = network.s
    z0 = np.real(network.z0)
    ports = s.shape[-1]
    near = ports // 2

    admittance = np.empty(z0.shape, dtype=complex)
    admittance[:, :near] = 1.0 / source_ohm
    admittance[:, near:] = load_admittance[:, None]
    gamma = (1 - z0 * admittance) / (1 + z0 * admittance)
    drive = np.zeros(z0.shape, dtype=complex)
    drive[:, :near] = np.asarray(open_circuit, dtype=float)
    incident_source = drive * np.sqrt(z0) * admittance / (1 + z0 * admittance)

    system = np.eye(ports) - gamma[:, :, None] * s
    incident = np.linalg.solve(system, incident_source[..., None])[..., 0]
    reflected = (s @ incident[..., None])[..., 0]
    return np.sqrt(z0) * (incident + reflected)


def step_transfer(record, points, dt):
    """Pad-referred transfer of one measured preamp step on the FFT grid of points samples, one at DC.

    The output's slope over the pad's slope, with a small floor under the pad's spectrum, so that the measured
    kickback and settling stay in the response.
    """
    t = record["time"][0] + np.arange(points) * dt
    pad = np.interp(t, record["time"], record["pad"])
    out = np.interp(t, record["time"], record["out"])
    pad_slope = np.fft.rfft(np.diff(pad, prepend=pad[0]))
    out_slope = np.fft.rfft(np.diff(out, prepend=out[0]))
    floor = REGULARISATION * abs(pad_slope[0])
    transfer = out_slope * np.conj(pad_slope) / (np.abs(pad_slope) ** 2 + floor ** 2)
    transfer[0] = out_slope[0] / pad_slope[0]
    return transfer / transfer[0]


def receiver_responses(steps, points, dt, band, delay):
    """DC gain and the rising and falling transfers on the band, with the preamp delay taken out.

    Both steps join the same two settled levels, so they share one DC gain, the mean of the two measured.
    """
    gain = (steps["rise_gain"] + steps["fall_gain"]) / 2
    f = np.fft.rfftfreq(points, dt)[band]
    advance = np.exp(2j * np.pi * f * delay)
    rise = gain * step_transfer(steps["rise"], points, dt)[band] * advance
    fall = gain * step_transfer(steps["fall"], points, dt)[band] * advance
    return gain, rise, fall


def bit_response(freqs, rise, fall, ui=UI, edge=EDGE, high=DRIVE_V):
    """Spectrum of one driver bit through pad-referred receivers that differ by edge direction.

    The bit is a rising ramp step at 0 and a falling one at ui. With s_r and s_f the rising and falling receivers'
    responses to a unit ramp step at the pad,

        p(t) = high * (s_r(t) - s_f(t - ui))
        P(f) = high * sinc(f edge) * (R(f) - F(f) exp(-j 2 pi f ui)) / (j 2 pi f)

    which is the linear bit spectrum times R(f) when F equals R. Written as that product plus
    (R - F) exp(-j 2 pi f ui) / (j 2 pi f), the second term has a finite limit at DC because R(0) = F(0), and the
    first grid point above DC stands in for it.
    """
    freqs = np.asarray(freqs, dtype=float)
    bracket = rise * ui * np.sinc(freqs * ui) * np.exp(-1j * np.pi * freqs * ui)
    difference = np.zeros_like(bracket)
    above = freqs > 0
    difference[above] = ((rise - fall) * np.exp(-2j * np.pi * freqs * ui))[above] / (2j * np.pi * freqs[above])
    if not above[0]:
        difference[0] = difference[1].real
    return high * np.sinc(freqs * edge) * (bracket + difference)


# Time grid

def grid(ui=UI):
    dt = ui / STEPS_PER_UI
    points = WINDOW_UI * STEPS_PER_UI
    freqs = np.fft.rfftfreq(points, dt)
    return dt, points, freqs, freqs <= BAND_HZ


def to_time(spectrum, band, points, dt):
    full = np.zeros(points // 2 + 1, dtype=complex)
    full[band] = spectrum
    return np.fft.irfft(full, points) / dt


def first_crossing(wave, level):
    index = int(np.argmax(wave >= level))
    return index - 1 + (level - wave[index - 1]) / (wave[index] - wave[index - 1])


# Pulse responses

def build(params, channel_name, channel=None, ui=UI, shape=None):
    """Victim, crosstalk and strobe pulses. shape(f, gain, rise, fall) may replace the preamp's measured
    responses, for the breakdown of the eye."""
    if channel is None:
        from model import channel
    dt, points, freqs, band = grid(ui)
    f = freqs[band]
    launch = LAUNCH_UI * ui
    drive = bit_spectrum(f, ui) * np.exp(-2j * np.pi * f * launch)
    load = receiver_admittance(params, channel_name, f)

    # Preamp referred to the pad, one response for each edge direction
    delay = params.preamp_delay_ps * 1e-12
    gain, rise, fall = receiver_responses(params.preamp[channel_name], points, dt, band, delay)
    if shape is not None:
        gain, rise, fall = shape(f, gain, rise, fall)
    victim_bit = bit_response(f, rise, fall, ui) * np.exp(-2j * np.pi * f * launch)

    # Victim and aggressors at the victim pad
    # Crosstalk is small beside the victim's own swing and does not choose the preamp's edge, so it takes the
    # mean of the two responses.
    dq = channel.dq_network(channel_name, f)
    sources = ([0, 1, 0], [1, 0, 0], [0, 0, 1])
    at_pad = [terminated_voltages(dq, source, load)[:, 4] for source in sources]
    pad_through = to_time(at_pad[0] * drive, band, points, dt)
    waves = [to_time(at_pad[0] * victim_bit, band, points, dt)]
    waves += [to_time(h * drive * (rise + fall) / 2, band, points, dt) for h in at_pad[1:]]

    # Running strobe at the DQS pads, differential
    dqs = channel.dqs_network(channel_name, f)
    per_volt = [terminated_voltages(dqs, source, load) for source in ([1, 0], [0, 1])]
    difference = [v[:, 2] - v[:, 3] for v in per_volt]
    response = to_time((difference[0] - difference[1]) * drive, band, points, dt)
    steps = int(round(ui / dt))
    strobe = sum(np.roll(response, 2 * k * steps) for k in range(WINDOW_UI // 2))
    strobe = strobe + DRIVE_V * difference[1][0].real

    # Strobe edge launched with the bit, found near the DQ pad's own half-swing point
    half = first_crossing(pad_through, 0.5 * pad_through.max())
    origin = crossing(strobe, half, 0.0, rising=True)
    shift = origin - int(np.floor(origin))
    origin = int(np.floor(origin))

    # Put the crossing exactly on a sample
    def align(wave):
        spectrum = np.fft.rfft(wave) * np.exp(2j * np.pi * np.fft.rfftfreq(points, dt) * shift * dt)
        return np.fft.irfft(spectrum, points)

    return Pulses(
        channel=channel_name,
        ui=ui,
        dt=dt,
        origin=origin,
        through=align(waves[0]),
        aggressors=(align(waves[1]), align(waves[2])),
        gain=gain,
        preamp_delay=delay,
        flight=(origin + shift) * dt - launch,
        strobe=align(strobe),
    )
