"""The converter in signal order: sensor, preamplifier, loop and sinc3, with each error and noise term."""

from dataclasses import dataclass

import numpy as np

from sonde import loop, sinc3

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
RATIO = 10.0


@dataclass(frozen=True)
class Parameters:
    """One corner and speed, every value from that corner's block runs and the netlist."""

    temp_c: float
    vref: float
    period: float  # clock period (s)
    ratio: int  # sinc3 decimation R
    dvbe: float  # sensor run: V(e2) - V(e1) (V)
    current_ratio: float  # sensor run: I2 / I1
    sensor_white: float  # sensor .noise: white variance of V(e2) - V(e1) (V^2)
    sensor_flicker_density: tuple  # sensor .noise: (frequency, excess density over white in V^2/Hz)
    capacitors: dict  # C1, C2, Cs1, Cr1, Ci1, Cs2, Cu2, Cw2, Ci2 and the OTA's own Co, per side (F)
    preamp_gain_dc: float  # preamp OTA: differential DC gain (V/V)
    preamp_unity_hz: float  # preamp OTA: unity-gain frequency with the load below (Hz)
    preamp_load_c: float  # the amplifying phase's load on each output in that run (F)
    preamp_input_c: float  # preamp OTA: capacitance of each input, plus the x node's wire (F)
    preamp_noise: float  # preamp OTA: white input noise density, differential (V^2/Hz)
    int1_gain_dc: float
    int1_unity_hz: float
    int1_noise: float
    int2_gain_dc: float
    comparator_offset: float  # (V)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ---- sensor ----

def dvbe_terms(p):
    """dVbe as the ideal PTAT term, the loop-forced ratio's error and the diodes' own remainder."""
    vt = thermal_voltage(p.temp_c)
    ideal = vt * np.log(RATIO)
    ratio_error = vt * np.log(p.current_ratio / RATIO)
    diodes = p.dvbe - vt * np.log(p.current_ratio)
    return {"ideal": ideal, "ratio_error": ratio_error, "diodes": diodes}


def dvbe(p):
    return sum(dvbe_terms(p).values())


# ---- preamplifier ----

def preamp_feedback(p):
    """Feedback factor in the amplifying phase: C2 / (C1 + C2 + Cx)."""
    c = p.capacitors
    return c["C2"] / (c["C1"] + c["C2"] + p.preamp_input_c)


def amplify_time(p):
    """The amplifying phase, less the non-overlap and the advanced copy's lead."""
    return 0.5 * p.period - 10e-9


def preamp_settling_error(p):
    """Part of its step that the preamp's output still lacks at the end of the amplifying phase."""
    return float(np.exp(-2.0 * np.pi * preamp_feedback(p) * p.preamp_unity_hz * amplify_time(p)))


def preamp_gain(p):
    """Differential output over dVbe: 2 C1 / C2, less finite gain and incomplete settling."""
    c = p.capacitors
    ideal = 2.0 * c["C1"] / c["C2"]
    finite = 1.0 / (1.0 + 1.0 / (preamp_feedback(p) * p.preamp_gain_dc))
    return ideal * finite * (1.0 - preamp_settling_error(p))


# ---- noise, per sample, referred to dVbe ----
# Each term is white a modulator sample (variance, V^2). The OTAs' and the sensor's come from .noise
# runs, so every figure that uses them is an estimate.

def noise_terms(p):
    """Variance of each source (V^2), referred to dVbe; each an estimate."""
    c = p.capacitors
    kt = BOLTZMANN * (p.temp_c + 273.15)
    gain = 2.0 * c["C1"] / c["C2"]
    beta = preamp_feedback(p)

    # sensor: CDS averages the emitters' difference over two instants half a period apart
    sensor = p.sensor_white / 2.0

    # preamp: kT/C1 in each phase, both sides, referred through the gain 2 C1 / C2
    preamp_ktc = kt / c["C1"]

    # preamp OTA: amplifying phase (noise gain 1 / beta), and the offset it stores in the other (a half
    # of it at dVbe), where each output carries C1 and the input through the closed switch
    storing_hz = p.preamp_unity_hz * (p.preamp_load_c + c["Co"]) / (c["C1"] + p.preamp_input_c + c["Co"])
    preamp_ota = p.preamp_noise * 0.5 * np.pi * (p.preamp_unity_hz / (beta * gain**2) + storing_hz / 4.0)

    # int1: kT/C of Cs1 and Cr1, both phases and sides, and its OTA's charge, at the preamp's output
    int1_ktc = 4.0 * kt * (c["Cs1"] + c["Cr1"]) / c["Cs1"] ** 2 / gain**2
    int1_ota = (p.int1_noise * 0.5 * np.pi * p.int1_unity_hz
                * ((c["Cs1"] + c["Cr1"]) / c["Cs1"]) ** 2 / gain**2)
    return {"sensor": sensor, "preamp_ktc": preamp_ktc, "preamp_ota": preamp_ota,
            "int1_ktc": int1_ktc, "int1_ota": int1_ota}


def noise_rms(p):
    return float(np.sqrt(sum(noise_terms(p).values())))


def flicker_rms(p, conversions):
    """Sensor's excess over white through the sinc3 filter, above the run's length (V), an estimate.

    sinc3 over one conversion T passes |sinc(f T)|^6 of the power; the rms about the mean of the run's
    conversions drops what lies below 1 / (conversions T).
    """
    frequency, excess = p.sensor_flicker_density
    conversion = p.ratio * p.period
    band = (frequency >= 1.0 / (conversions * conversion)) & (frequency <= 0.5 / p.period)
    if np.count_nonzero(band) < 2:
        raise ValueError("the sensor's spectrum does not cover the conversions' band")
    passed = excess[band] * np.sinc(frequency[band] * conversion) ** 6
    return float(np.sqrt(np.trapezoid(passed, frequency[band])))


# ---- modulator ----

def coefficients(p):
    """The loop's coefficients from the capacitors, int1 and int2 leaking by their OTAs' gain."""
    c = p.capacitors
    a1 = c["Cs1"] / c["Ci1"]
    a2 = c["Cs2"] / c["Ci2"]
    return loop.Coefficients(
        a1=a1,
        a2=a2,
        b2=2.0 * (c["Cu2"] + c["Cw2"]) / c["Cs2"],
        r1=c["Cr1"] / c["Cs1"],
        p1=1.0 - a1 / p.int1_gain_dc,
        p2=1.0 - a2 / p.int2_gain_dc,
        offset=p.comparator_offset,
    )


def expected_density(p):
    """Density that the loop balances to: gain dVbe / (r1 Vref)."""
    return preamp_gain(p) * dvbe(p) / (coefficients(p).r1 * p.vref)


def bitstream(p, cycles, seed=None):
    """Bits from a restart; with a seed, each sample carries the noise terms' white sum."""
    signal = np.full(cycles, dvbe(p))
    if seed is not None:
        signal = signal + np.random.default_rng(seed).normal(0.0, noise_rms(p), cycles)
    bits, _, _ = loop.simulate(preamp_gain(p) * signal, p.vref, coefficients(p))
    return bits


# ---- decimator ----

def slope(p):
    """Density per kelvin: the preamp's gain times d(dVbe)/dT = (k/q) ln(I2/I1), over r1 Vref."""
    return preamp_gain(p) * BOLTZMANN / CHARGE * np.log(p.current_ratio) / (coefficients(p).r1 * p.vref)


def conversions(p, count, seed):
    """Densities of count full conversions after a restart, through the bit-true sinc3."""
    bits = bitstream(p, (count + sinc3.FIRST_VALID - 1) * p.ratio, seed)
    mu = sinc3.density(sinc3.codes(bits, p.ratio))
    if mu.size != count:
        raise ValueError(f"{mu.size} conversions, expected {count}")
    return mu


def resolution_k(p, count=32, seeds=(1, 2, 3, 4)):
    """rms temperature (K) of count conversions, pooled over runs with fixed seeds, and the sensor's
    flicker added in quadrature: (total, white, flicker), each an estimate."""
    variances = [np.var(conversions(p, count, seed)) for seed in seeds]
    white = float(np.sqrt(np.mean(variances))) / slope(p)
    flicker = flicker_rms(p, count) * preamp_gain(p) / (coefficients(p).r1 * p.vref) / slope(p)
    return float(np.hypot(white, flicker)), white, flicker
