"""PRBS7 (x^7 + x^6 + 1), as test equipment sends it."""

import numpy as np


def prbs7(count, state=0x7F):
    """count bits of PRBS7 from a non-zero 7-bit seed."""
    if not 0 < state < 128:
        raise ValueError("the PRBS7 seed is a non-zero 7-bit number")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits[index] = feedback
        state = ((state << 1) | feedback) & 0x7F
    return bits
