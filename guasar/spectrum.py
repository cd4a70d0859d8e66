"""SNDR, SFDR and ENOB of a coherent single-tone record, without a window."""

import math
from dataclasses import dataclass, field

import numpy as np

BITS = 10
FULL_SCALE = 2 ** (BITS - 1)


class SpectrumError(Exception):
    pass


@dataclass
class Tone:
    sndr_db: float
    sfdr_db: float
    enob_bits: float
    signal_dbfs: float
    spectrum_dbfs: np.ndarray = field(repr=False)


def analyse(codes, cycles):
    """Figures of a record of codes (or real values in LSB) holding exactly cycles periods of one tone.

    The tone must fall in one bin, so the record needs no window: cycles below half the length and coprime
    with it. Power is one-sided, with DC left out, and the full-scale sine has an amplitude of 512 codes.
    """
    values = np.asarray(codes, dtype=float)
    samples = len(values)
    if values.ndim != 1 or samples < 64:
        raise SpectrumError(f"a record of {samples} samples is too short")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not a number")
    if not 0 < cycles < samples / 2 or math.gcd(samples, int(cycles)) != 1 or cycles != int(cycles):
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not a coherent tone below Nyquist")
    cycles = int(cycles)

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2 / samples ** 2
    power[1:samples // 2] *= 2
    if samples % 2:
        power[samples // 2] *= 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    noise = rest.sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("the record has no tone or no noise")

    sndr = 10 * math.log10(signal / noise)
    full_scale = FULL_SCALE ** 2 / 2
    with np.errstate(divide="ignore"):
        spectrum_dbfs = 10 * np.log10(power / full_scale)
    return Tone(sndr_db=sndr, sfdr_db=10 * math.log10(signal / rest.max()), enob_bits=(sndr - 1.76) / 6.02,
                signal_dbfs=10 * math.log10(signal / full_scale), spectrum_dbfs=spectrum_dbfs)


def check_unclipped(codes):
    """A code at either end of the range may hide a clipped sample, so a tone record must not reach them."""
    codes = np.asarray(codes)
    ends = int(np.count_nonzero((codes <= 0) | (codes >= 2 ** BITS - 1)))
    if ends:
        raise SpectrumError(f"{ends} samples at code 0 or {2 ** BITS - 1}: the tone clips")
