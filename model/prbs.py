# ---------------------------------------------------------------
# prbs.py  --  PRBS7 and PRBS15 bit sequences
# ---------------------------------------------------------------
import numpy as np

# polynomial taps x^n + x^m + 1
POLYNOMIALS = {7: (7, 6), 15: (15, 14)}


def prbs(order, length=None):
    """Bits 0/1 of PRBS order (7 or 15) from the all-ones seed, repeated to length."""
    if order not in POLYNOMIALS:
        raise ValueError(f"PRBS{order} not supported")
    n, m = POLYNOMIALS[order]
    period = 2**n - 1
    state = (1 << n) - 1
    bits = np.empty(period, dtype=np.int8)
    for index in range(period):
        bit = ((state >> (n - 1)) ^ (state >> (m - 1))) & 1
        state = ((state << 1) | bit) & ((1 << n) - 1)
        bits[index] = bit
    if length is None:
        return bits
    return np.resize(bits, length)
