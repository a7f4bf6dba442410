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


def sequence(repeats, run=0, run_at=0):
    """repeats periods of the pattern, with run ones then run zeros inserted before bit run_at.

    The runs of consecutive identical digits stand in for the 72 of a SONET or SDH tolerance
    test. With run=0 this is the plain pattern repeated.
    """
    bits = np.tile(prbs7(), repeats)
    if run < 0 or not 0 <= run_at <= bits.size:
        raise ValueError("the run must be at least 0 bits and start inside the pattern")
    if run == 0:
        return bits
    return np.concatenate([bits[:run_at], np.ones(run, dtype=int), np.zeros(run, dtype=int),
                           bits[run_at:]])
