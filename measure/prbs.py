"""PRBS7 pattern and its Gray-coded PAM4 symbols."""

import numpy as np

PERIOD = 127
GRAY_LEVEL = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}


def prbs7_bits(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit state."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def pam4_symbols(count, seed=0x7F):
    """Symbol k is Gray(bit 2k, bit 2k+1), levels -3, -1, +1, +3."""
    bits = prbs7_bits(2 * count, seed)
    return np.array([GRAY_LEVEL[(int(bits[2 * k]), int(bits[2 * k + 1]))] for k in range(count)],
                    dtype=np.int8)


def pattern(seed=0x7F):
    """One period of the symbol pattern (127 symbols)."""
    return pam4_symbols(PERIOD, seed)
