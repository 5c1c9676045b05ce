"""PRBS7 pattern for the DRAM model and the bit compare."""

import numpy as np

PERIOD = 127


def prbs7(n, seed=0x7F):
    """First n bits of PRBS7 (x^7 + x^6 + 1) as an array of 0 and 1.

    Fibonacci form: the output is bit 6 of the state s, then s = ((s << 1) | (s[6] ^ s[5])) & 0x7f,
    so bit k = bit (k - 7) xor bit (k - 6) and the first seven bits are the seed, MSB first.
    """
    if n < 0:
        raise ValueError(f"bit count must not be negative, got {n}")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("an all-zero seed locks the LFSR at zero")

    bits = np.empty(n, dtype=np.int8)
    for k in range(n):
        bits[k] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def shift(bits, k, period=PERIOD):
    """The same periodic pattern delayed by k bits: out[n] = bits[(n - k) mod period]."""
    bits = np.asarray(bits)
    if len(bits) < period:
        raise ValueError(f"need at least one period ({period} bits) to shift, got {len(bits)}")
    index = (np.arange(len(bits)) - k) % period
    return bits[index]
