"""DNL and INL from the code density of a ramp that overdrives both ends of the range."""

from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 2 ** BITS


class LinearityError(Exception):
    pass


@dataclass
class Linearity:
    codes: np.ndarray
    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray


def code_density(codes, minimum_mean=8):
    """DNL and INL of codes 1 to 1022 from the hits of a linear ramp.

    Widths are normalised to the mean width of codes 1 to 1022, which is the endpoint fit: the straight line
    through the first and last transitions. The INL of a code is the offset of its centre from that line.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise LinearityError("codes must be a list of integers")
    if codes.min(initial=0) < 0 or codes.max(initial=0) > CODES - 1:
        raise LinearityError(f"a code lies outside 0..{CODES - 1}")
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError(f"the ramp does not reach code 0 and code {CODES - 1}")
    inner = counts[1:-1].astype(float)
    mean = inner.mean()
    if mean < minimum_mean:
        raise LinearityError(f"{mean:.1f} hits a code on average, at least {minimum_mean} needed")
    dnl = inner / mean - 1
    inl = np.cumsum(dnl) - dnl / 2
    return Linearity(codes=np.arange(1, CODES - 1), counts=counts, dnl=dnl, inl=inl)


def worst(values):
    """The value of largest magnitude, with its sign; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])
