"""Second-order delta-sigma loop of the modulator, as its charge equations.

Voltages are differential. Each sample n:

    y1[n+1] = p1 y1[n] + a1 (v[n] - r1 bs[n] Vref)
    y2[n+1] = p2 y2[n] + a2 (y1[n] - b2 (bs[n] - 1/2) Vref)
    bs[n+1] = 1 if y2[n+1] > offset else 0

v is the preamplifier's output (8 dVbe). int1 takes a unipolar DAC, so its
input averages to zero when the density is v / (r1 Vref); int2 takes a bipolar
DAC centred on Vref / 2, so neither integrator carries the DC of the density.
r1 = Cr1 / Cs1. An integrator whose OTA has a finite DC gain A forgets part of
its charge each cycle: p = 1 - a / A. The comparator decides against its own
offset, referred to int2's differential output.
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Coefficients:
    a1: float = 0.25  # Cs1 / Ci1 = 0.5 pF / 2 pF
    a2: float = 0.5  # Cs2 / Ci2 = 0.5 pF / 1 pF
    b2: float = 0.5  # int2's DAC step in units of Vref: 2 Cr2 / Cs2
    r1: float = 1.0  # int1's DAC against its input: Cr1 / Cs1
    p1: float = 1.0  # int1's charge kept a cycle
    p2: float = 1.0  # int2's charge kept a cycle
    offset: float = 0.0  # comparator offset at int2's output (V)

    def capacitor_ratios(self):
        return {"Cs1/Ci1": self.a1, "Cs2/Ci2": self.a2, "Cr2/Ci2": self.a2 * self.b2 / 2}


CHOSEN = Coefficients()


def simulate(v, vref=0.9, coefficients=CHOSEN, y1=0.0, y2=0.0, bs=0):
    """Run the loop over the input samples v; return bs, y1 and y2 per sample."""
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("input must be a finite, non-empty 1-D sequence")
    vref = np.broadcast_to(np.asarray(vref, dtype=float), v.shape)
    a1, a2, b2, r1 = coefficients.a1, coefficients.a2, coefficients.b2, coefficients.r1
    p1, p2, offset = coefficients.p1, coefficients.p2, coefficients.offset
    bits = np.empty(v.size, dtype=int)
    out1 = np.empty(v.size)
    out2 = np.empty(v.size)
    for n in range(v.size):
        bits[n] = bs
        y1_next = p1 * y1 + a1 * (v[n] - r1 * bs * vref[n])
        y2_next = p2 * y2 + a2 * (y1 - b2 * (bs - 0.5) * vref[n])
        y1, y2 = y1_next, y2_next
        bs = 1 if y2 > offset else 0
        out1[n] = y1
        out2[n] = y2
    return bits, out1, out2


def density(mu, cycles=8192, settle=256, vref=0.9, coefficients=CHOSEN):
    """Mean bitstream density for a constant input mu * Vref, and each integrator's peak per side."""
    bits, y1, y2 = simulate(np.full(cycles + settle, mu * vref), vref, coefficients)
    return (
        bits[settle:].mean(),
        np.abs(y1).max() / 2,
        np.abs(y2).max() / 2,
    )
