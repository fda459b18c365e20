# DNL and INL from code density

import numpy as np


class LinearityError(ValueError):
    pass


def histogram(codes, count):
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise LinearityError("no codes to count")
    if not np.issubdtype(values.dtype, np.integer):
        raise LinearityError(f"codes must be integers, got {values.dtype}")
    if values.min() < 0 or values.max() >= count:
        raise LinearityError(f"a code lies outside 0 to {count - 1}")
    return np.bincount(values, minlength=count)


def code_density(codes, count=1024, min_hits=8):
    """DNL of every inner code and end-point INL at every transition, in LSB.

    The ramp must overrange, so both end codes are hit and are left out.
    dnl[c] belongs to code c (1 to count - 2), inl[c] to the transition from
    code c - 1 to code c (1 to count - 1), and both are zero elsewhere.
    """
    hits = histogram(codes, count)
    if hits[0] == 0 or hits[-1] == 0:
        raise LinearityError("the ramp does not reach both end codes, so the end transitions are unknown")
    inner = hits[1:-1]
    average = inner.sum() / inner.size
    if average < min_hits:
        raise LinearityError(f"{average:.1f} hits a code on average, fewer than {min_hits}")

    dnl = np.zeros(count)
    dnl[1:-1] = inner / average - 1.0
    inl = np.zeros(count)
    inl[2:] = np.cumsum(dnl[1:-1])
    return dnl, inl


def worst(values):
    """Index and value of the entry of largest magnitude, the first on a tie."""
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
