"""PRBS7 pattern"""

import numpy as np

LENGTH = 127
BIT_RATE = 622.08e6


def prbs7():
    """One period of x^7 + x^6 + 1 from the all-ones seed, as 0/1 integers."""
    state = 0x7F
    bits = []
    for _ in range(LENGTH):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)
