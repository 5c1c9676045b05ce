"""Supply energy per bit from the current of an ngspice voltage source."""

import numpy as np


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bit_rate):
    """Mean of vdd * (-i) over t_start..t_stop, divided by the bit rate, in joules.

    An ngspice source's current is negative while it delivers power, hence -i.
    """
    t = np.asarray(t, dtype=float)
    i_supply = np.asarray(i_supply, dtype=float)
    if t.shape != i_supply.shape or t.ndim != 1:
        raise ValueError("t and i_supply must be 1-D arrays of the same length")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s is not inside the waveform "
                         f"{t[0]:g}..{t[-1]:g} s")

    # window edges interpolated
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    current = np.interp(times, t, i_supply)

    power = vdd * np.trapezoid(-current, times) / (t_stop - t_start)
    if power <= 0:
        raise ValueError(f"supply delivers {power:g} W; is the current's sign or the source right?")
    return power / bit_rate


def energy_by_group(t, currents, vdd, t_start, t_stop, bit_rate):
    """{group: energy per bit (J)} from each block group's own supply current, in the order given."""
    if not currents:
        raise ValueError("no supply currents to split the energy by")
    return {name: energy_per_bit(t, current, vdd, t_start, t_stop, bit_rate) for name, current in currents.items()}
