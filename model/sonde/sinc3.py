"""Bit-true sinc3 decimator, the reference for rtl/sonde_digital.sv.

Per clock n after a restart (integrators and combs cleared, x the bit taken on that clock):

    i1[n] = i1[n-1] + x[n]
    i2[n] = i2[n-1] + i1[n]
    i3[n] = i3[n-1] + i2[n]

On the last clock of each conversion (n = kR - 1, k = 1, 2, ...) the combs run once:

    c1[k] = i3 - i3'      c2[k] = c1[k] - c1[k-1]      y[k] = c2[k] - c2[k-1]

with i3' the value taken at the conversion before (all zero at the restart). y[k] sums R^3 triangular-
weighted bits, so 0 <= y <= R^3, and code = y >> (3 log2 R - 24) is mu x 2^24, held to 2^24 - 1.
The first two conversions after a restart see less than a whole sinc3 window; the third is the first
full one. The hardware holds valid low for those three, so conversion 3 is the first it gives.
"""

import numpy as np

RATIOS = {1: 1024, 0: 2048}  # speed -> R: fast, low-power
CODE_BITS = 24
FIRST_VALID = 3  # conversions after a restart until the first valid code (the third is the first)


def shift(ratio):
    """Right shift that scales y (at most R^3) to a 24-bit code."""
    bits = int(ratio).bit_length() - 1
    if ratio not in RATIOS.values() or 1 << bits != ratio:
        raise ValueError(f"R must be one of {sorted(RATIOS.values())}, not {ratio}")
    return 3 * bits - CODE_BITS


def outputs(bits, ratio):
    """y[k] for each whole conversion in bits (k = 1, 2, ...), before the shift: integers."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    shift(ratio)
    count = bits.size // ratio
    if count == 0:
        raise ValueError(f"{bits.size} bits hold no whole conversion of {ratio}")
    i3 = np.cumsum(np.cumsum(np.cumsum(bits.astype(np.int64))))
    taken = np.concatenate(([0], i3[ratio - 1 : count * ratio : ratio]))
    c1 = np.diff(taken)
    c2 = np.diff(np.concatenate(([0], c1)))
    return np.diff(np.concatenate(([0], c2)))


def codes(bits, ratio, first=FIRST_VALID):
    """The codes the decimator gives: conversion `first` after the restart and every one after it."""
    y = outputs(bits, ratio)
    code = np.minimum(y >> shift(ratio), (1 << CODE_BITS) - 1)
    if first < 1 or y.size < first:
        raise ValueError(f"{y.size} conversions; the first valid one is conversion {first}")
    return code[first - 1 :]


def density(code):
    """Bitstream density that a code stands for."""
    return np.asarray(code, dtype=float) / (1 << CODE_BITS)


def power_gain(frequency, ratio, period):
    """|H(f)|^2 of the sinc3 decimator, unit gain at DC, for a signal sampled once a period.

    H(f) = [sin(pi f R T) / (R sin(pi f T))]^3 repeats every 1 / T, so a continuous spectrum weighted by it
    over all frequencies counts the noise that sampling folds down, too.
    """
    shift(ratio)
    if not period > 0:
        raise ValueError("the sampling period must be positive")
    x = np.pi * np.asarray(frequency, dtype=float) * period
    numerator = np.sin(ratio * x)
    denominator = ratio * np.sin(x)
    whole = np.isclose(denominator, 0.0, atol=1e-12 * ratio)
    h = np.where(whole, 1.0, numerator / np.where(whole, 1.0, denominator))
    return h**6


def noise_rms(frequency, density, ratio, period, low):
    """rms of a sampled noise at the decimator's output (same unit as density x sqrt(Hz)).

    density is the one-sided spectral density from .noise (V/sqrt(Hz)) on a rising frequency grid, which
    must run past 1 / T; low is the lowest frequency that counts (the inverse of the span over which
    the readings' spread is taken), and lies on the grid's range.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("a frequency or a density is not a number")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequencies must rise and densities be positive")
    if not frequency[0] <= low < frequency[-1]:
        raise ValueError(f"the lowest frequency {low} Hz lies outside the spectrum")
    if frequency[-1] < 1.0 / period:
        raise ValueError("the spectrum ends before the sampling rate: folded noise would be missed")
    band = frequency >= low
    weighted = density[band] ** 2 * power_gain(frequency[band], ratio, period)
    return float(np.sqrt(np.trapezoid(weighted, frequency[band])))
