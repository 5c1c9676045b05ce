"""Preamp step records of a one-pole amplifier, in the layout that benches/blocks/preamp.sp writes.

    python3 tests/cases/preamp_steps.py OUT --gain 2.5 --pole-ghz 2 --rise-delay-ps 0 --fall-delay-ps 0
"""

import argparse
import sys
import math

import numpy as np

DT = 2e-12
STOP = 7e-9
RISE = 2e-9
FALL = 4.5e-9
EDGE = 20e-12


def ramp_step(t, tau, edge=EDGE):
    """One pole's response to a unit ramp step whose ramp is centred on t = 0."""
    t = np.asarray(t, dtype=float) + edge / 2
    inside = np.clip(t, 0, edge)
    during = (inside - tau * (1 - np.exp(-inside / tau))) / edge
    after = 1 - tau / edge * (math.exp(edge / tau) - 1) * np.exp(-np.maximum(t, edge) / tau)
    return np.where(t <= 0, 0.0, np.where(t <= edge, during, after))


def pad_step(t, edge=EDGE):
    return np.clip((np.asarray(t, dtype=float) + edge / 2) / edge, 0, 1)


def record(gain, pole_hz, rise_delay, fall_delay, low=-0.15, swing=0.3):
    """Columns time, pad less vref and outp less outn for a rising step at 2 ns and a falling one at 4.5 ns."""
    tau = 1 / (2 * math.pi * pole_hz)
    time = np.arange(int(round(STOP / DT)) + 1) * DT
    pad = low + swing * (pad_step(time - RISE) - pad_step(time - FALL))
    out = gain * (low + swing * (ramp_step(time - RISE - rise_delay, tau) - ramp_step(time - FALL - fall_delay, tau)))
    return np.column_stack((time, pad, out))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("--gain", type=float, default=2.5)
    parser.add_argument("--pole-ghz", type=float, default=2.0)
    parser.add_argument("--rise-delay-ps", type=float, default=0.0)
    parser.add_argument("--fall-delay-ps", type=float, default=0.0)
    args = parser.parse_args()
    data = record(args.gain, args.pole_ghz * 1e9, args.rise_delay_ps * 1e-12, args.fall_delay_ps * 1e-12)
    np.savetxt(args.out, data, fmt="%.7e",
               header="made by tests/cases/preamp_steps.py " + " ".join(sys.argv[1:]).replace(args.out, "OUT"))


if __name__ == "__main__":
    main()
