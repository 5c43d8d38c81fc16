"""Bit-true precoder, encoder and decoder of the channel."""

import numpy as np


def precode(bits, start=0):
    """Data-gated divider: y toggles on a 0 bit, y(k) = not x(k) xor y(k-1)."""
    state, out = int(start) & 1, np.empty(len(bits), dtype=np.int8)
    for index, bit in enumerate(bits):
        state ^= 1 - int(bit)
        out[index] = state
    return out


def encode(precoded, start=0):
    """Delay-and-add: s(k) = y(k) + y(k-1) - 1, in -1, 0 and +1."""
    precoded = np.asarray(precoded, dtype=np.int8)
    previous = np.concatenate(([int(start) & 1], precoded[:-1]))
    return (precoded + previous - 1).astype(np.int8)


def decode(symbols):
    """Magnitude decision: an outer level is a 1, the middle level a 0."""
    return (np.abs(np.asarray(symbols)) == 1).astype(np.int8)


def symbols(bits, start=0):
    """Encoder output for an input stream, with both coder states starting at start."""
    return encode(precode(bits, start), start)
