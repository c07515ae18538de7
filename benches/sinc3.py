"""sinc3 decimation of a recorded bitstream, for transistor readings.

    H(z) = [ (1 - z^-M) / (M (1 - z^-1)) ]^3

An output n uses the 3(M - 1) + 1 bits ending at bit n*M + 3(M - 1); outputs are spaced M bits apart.
A transistor reading is the first output whose whole window lies at or after the first settled bit.
"""
import numpy as np


def kernel(m):
    """The sinc3 impulse response for ratio m, normalised to a DC gain of 1."""
    box = np.ones(m)
    k = np.convolve(np.convolve(box, box), box)
    return k / float(m) ** 3


def outputs(bits, m=32, start=0):
    """All sinc3/m outputs whose windows begin at bit `start` or later, spaced m bits apart.
    bits: sequence of +1/-1 (or 1/0, which are mapped to +1/-1)."""
    b = np.asarray(bits, dtype=float)
    if b.size and b.min() >= 0.0:
        b = 2.0 * b - 1.0
    k = kernel(m)[::-1]
    n = len(k)
    out = []
    i = start
    while i + n <= len(b):
        out.append(float(np.dot(b[i:i + n], k)))
        i += m
    return out


def reading(bits, m=32, start=0):
    """The first settled sinc3/m output: its window starts at bit `start`."""
    out = outputs(bits, m, start)
    if not out:
        raise ValueError(f"too few bits for a sinc3/{m} reading: {len(bits) - start} after bit {start}, "
                         f"{3 * (m - 1) + 1} needed")
    return out[0]
