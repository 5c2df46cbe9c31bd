"""Bitstream density over the specification's window, and the figures of the chain bench.

Density is taken after 32 settling cycles from reset release, by a triangular weight over the next
256 cycles. dVbe (taken at each of the preamplifier's sampling instants, just before the edge that ends
its sampling phase) and Vref are weighted alike, so the expected density is 8 <dVbe> / <Vref>.
"""

import numpy as np

SETTLE_CYCLES = 32
WINDOW_CYCLES = 256
PREAMP_GAIN = 8.0


def triangular_weights(length=WINDOW_CYCLES):
    """Symmetric triangle over length samples, summing to one."""
    if length < 2:
        raise ValueError("window needs at least two samples")
    k = np.arange(length)
    weights = np.minimum(k + 1, length - k).astype(float)
    return weights / weights.sum()


def window(samples, settle=SETTLE_CYCLES, length=WINDOW_CYCLES):
    """The per-cycle samples of the window, counted from the first cycle after reset release."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError("samples must be one value a cycle")
    if samples.size < settle + length:
        raise ValueError(f"{samples.size} cycles after reset release; the window needs {settle + length}")
    if not np.all(np.isfinite(samples[settle : settle + length])):
        raise ValueError("the window holds a value that is not a number")
    return samples[settle : settle + length]


def weighted(samples, settle=SETTLE_CYCLES, length=WINDOW_CYCLES):
    return float(np.dot(triangular_weights(length), window(samples, settle, length)))


def density_error(bits, dvbe, vref, settle=SETTLE_CYCLES, length=WINDOW_CYCLES):
    """Density, expected density and |error| in % of full scale, over the same window."""
    bits = np.asarray(bits, dtype=float)
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    measured = weighted(bits, settle, length)
    reference = weighted(vref, settle, length)
    if reference <= 0:
        raise ValueError("reference must be positive")
    expected = PREAMP_GAIN * weighted(dvbe, settle, length) / reference
    return measured, expected, 100.0 * abs(measured - expected)


def crossings(time, signal, threshold, rising):
    """Times at which signal crosses threshold in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    """Signal at the given instants, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the record")
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def quiet_instants(time, phase, vdd, lead=5e-9):
    """The preamplifier's sampling instants: lead before each fall of its advanced phase.

    The falling edge couples into the emitters through the sampling capacitors, so the instant is
    taken ahead of the 90 % crossing, while the emitters still hold their quiet values.
    """
    if lead <= 0:
        raise ValueError("the instant must lead the edge")
    return crossings(time, phase, 0.9 * vdd, rising=False) - lead


def drift(time, signal, instants, span=100e-9):
    """How far signal moves over the span that ends at each instant."""
    instants = np.asarray(instants, dtype=float)
    return sample(time, signal, instants) - sample(time, signal, instants - span)


def wrong_decisions(held, bits, margin):
    """Comparator decisions against the sign of the input it held, and how many inputs were clear.

    Only inputs larger than margin in magnitude are judged; a smaller one may go either way.
    """
    held = np.asarray(held, dtype=float)
    bits = np.asarray(bits)
    if held.ndim != 1 or held.shape != bits.shape or held.size == 0:
        raise ValueError("one held input for each decision")
    if not np.all((bits == 0) | (bits == 1)) or not np.all(np.isfinite(held)):
        raise ValueError("garbled decisions or inputs")
    clear = np.abs(held) > margin
    wrong = clear & ((held > 0) != (bits == 1))
    return int(wrong.sum()), int(clear.sum())


def worst_abs(*series):
    """Largest magnitude over every series; each must hold values."""
    if not series or any(np.asarray(values).size == 0 for values in series):
        raise ValueError("nothing to take the worst of")
    return float(max(np.abs(np.asarray(values, dtype=float)).max() for values in series))


def temperature_c(mu, vref=0.9):
    """Temperature read from a density with the ideal slope dVbe = (k T / q) ln 10."""
    k_over_q = 8.617333262e-5
    return mu * vref / (PREAMP_GAIN * k_over_q * np.log(10.0)) - 273.15
